* MOS resistor characterisation for the error budget
.param dvc=0.32 vd=0 vacm=0.05

* control voltages from the bias cell's stack, 10 uA of mirrors and 4 uA of string
ivc2 vdd vc2 14u
xdc2 vc2 vc2 vcm vss sg13_hv_nmos w=18u l=6.25u ng=2
xdcm vcm vcm vss vss sg13_hv_nmos w=14u l=2u ng=2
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

* 5 R0, 10 R0 and 20 R0 from the same drive, for their ratios to R0
vm5p bp b5p 0
vm5n bn b5n 0
xr5 ap an b5p b5n vc1 vc2 vss mrc_r5
vm10p bp b10p 0
vm10n bn b10n 0
xr10 ap an b10p b10n vc1 vc2 vss mrc_r10
vm20p bp b20p 0
vm20n bn b20n 0
xr20d ap an b20p b20n vc1 vc2 vss mrc_r20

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
let vcm_v = v(vcm)
let vc2_v = v(vc2)
print vcm_v vc2_v

* conductance against VC1 - VC2
alterparam vd=0.01
alterparam dvc=0.20
reset
op
let r_low_kohm = 1e-3*0.01/(i(vmn)-i(vmp))
set r_low_kohm = $&r_low_kohm
alterparam dvc=0.45
reset
op
let r_high_kohm = 1e-3*0.01/(i(vmn)-i(vmp))
set r_high_kohm = $&r_high_kohm
alterparam dvc=0.32
reset
op
let r0_kohm = 1e-3*0.01/(i(vmn)-i(vmp))
set r0_kohm = $&r0_kohm
let ratio5 = (i(vmn)-i(vmp))/(i(vm5n)-i(vm5p))
let ratio10 = (i(vmn)-i(vmp))/(i(vm10n)-i(vm10p))
let ratio20 = (i(vmn)-i(vmp))/(i(vm20n)-i(vm20p))
set ratio5 = $&ratio5
set ratio10 = $&ratio10
set ratio20 = $&ratio20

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
set lin_pct = $&lin_pct

* input common mode at vcm and at vcm + 50 mV
alterparam vd=0.01
alterparam vacm=0
reset
op
let gcm0 = (i(vmn)-i(vmp))/0.01
let cm_pct = 100*($gsmall/gcm0 - 1)
set cm_pct = $&cm_pct

* resistance that each a pin of R0 presents, both a pins 10 mV above the b pins
alterparam vd=0
alterparam vacm=0.01
reset
op
let rside_kohm = -1e-3*0.01/i(vmp)
set rside_kohm = $&rside_kohm

* 20 R0 admittance at 100 kHz against DC
alterparam vacm=0.05
reset
ac dec 1 10 100k
let y = vm2#branch
let ydc = y[0]
let yac = y[length(y)-1]
let ac_mag_pct = 100*(abs(yac)/abs(ydc)-1)
let lin_pct = $lin_pct
let cm_pct = $cm_pct
let rside_kohm = $rside_kohm
let ac_phase_deg = 180/pi*(cph(yac)-cph(ydc))
let r_low_kohm = $r_low_kohm
let r0_kohm = $r0_kohm
let r_high_kohm = $r_high_kohm
let ratio5 = $ratio5
let ratio10 = $ratio10
let ratio20 = $ratio20
print r_low_kohm r0_kohm r_high_kohm rside_kohm lin_pct cm_pct ac_mag_pct ac_phase_deg
print ratio5 ratio10 ratio20
.endc
.end
