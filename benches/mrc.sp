* mrc_r1 conductance
.param vcm=0.8 vc2=1.9 dvc=0.32 vd=0.01
vap ap 0 {vcm+vd/2}
van an 0 {vcm-vd/2}
vbp bp 0 {vcm}
vbn bn 0 {vcm}
v1 vc1 0 {vc2+dvc}
v2 vc2x 0 {vc2}
vss vss 0 0
xm ap an bp bn vc1 vc2x vss mrc_r1
.control
op
let g = (-i(vbp)+i(vbn))/2/0.01
let r = 1/(2*g)
print r
.endc
.end
