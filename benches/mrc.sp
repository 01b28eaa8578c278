* MOS resistor characterisation for the error budget
.param vov2i=10u dvc=0.32 vd=0 vacm=0.05

* control voltages from a diode stack, as in the bias
ivcm vdd vcm {vov2i}
xdcm vcm vcm vss vss sg13_hv_nmos w=16u l=1u ng=1
ivc2 vdd vc2 {vov2i}
xdc2 vc2 vc2 vcm vss sg13_hv_nmos w=8u l=4u ng=1
evc1 vc1 vc2 value={dvc}
vdd vdd 0 {vdd}
vss vss 0 0

* R0 under test, a side driven around vcm + vacm, b side held at vcm
eap ap vss value={v(vcm)+vacm+vd/2}
ean an vss value={v(vcm)+vacm-vd/2}
ebp bp vss vcm vss 1
ebn bn vss vcm vss 1
vmp bp bpx 0 ac 0
vmn bn bnx 0
xr1 ap an bpx bnx vc1 vc2 vss mrc_r1

* 20 R0 for the channel RC, driven in AC
eap2 ap2 vss value={v(vcm)} 
vap2 ap2x ap2 dc 0 ac 0.5
van2 an2x ap2 dc 0 ac -0.5
ebp2 bp2 vss vcm vss 1
vm2 bp2 bp2x 0
xr20 ap2x an2x bp2x bnx2 vc1 vc2 vss mrc_r20
ebn2 bnx2 vss vcm vss 1

.control
op
print v(vcm) v(vc2)
let vov2 = v(vc2) - v(vcm)
print vov2

* conductance against VC1 - VC2
foreach d 0.20 0.32 0.45
  alterparam dvc=$d
  alterparam vd=0.01
  reset
  op
  let r = 0.01/(i(vmn)-i(vmp))
  print r
end

* large signal at 1.6 times 75 mV peak per side
alterparam dvc=0.32
alterparam vd=0.01
reset
op
let gsmall = (i(vmn)-i(vmp))/0.01
set gsmall = $&gsmall
alterparam vd=0.24
reset
op
let glarge = (i(vmn)-i(vmp))/0.24
let lin_pct = 100*(glarge/$gsmall - 1)
print lin_pct

* input common mode at vcm and at vcm + 50 mV
alterparam vd=0.01
alterparam vacm=0
reset
op
let gcm0 = (i(vmn)-i(vmp))/0.01
let cm_pct = 100*($gsmall/gcm0 - 1)
print cm_pct

* 20 R0 admittance at 100 kHz against DC
alterparam vacm=0.05
reset
ac dec 1 10 100k
let y = vm2#branch
let ydc = y[0]
let yac = y[length(y)-1]
let ac_mag_pct = 100*(abs(yac)/abs(ydc)-1)
let ac_phase_deg = 180/pi*(cph(yac)-cph(ydc))
print ac_mag_pct ac_phase_deg
.endc
.end
