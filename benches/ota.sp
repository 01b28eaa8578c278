* ota: loop gain of the output integrator of the third resonator

* one copy of the integrator with its own biasing
.subckt integ vdd vdda en enb vcmota oxp oxn yp yn vcmbuf sump sumn

* the bias cell, so that the OTA's GB follows its constant-gm current; vc1 above its vc2
xbias vdd 0 en enb pbias vcm vc2 bias
vtune vc1 vc2 0.32

* The far ends of the MRCs from and to other amplifiers are virtual grounds or low-impedance
* outputs, so they go to a buffered copy of vcm rather than to the diode.
evcm vcmbuf 0 vcm 0 1

x1 vdda 0 en enb pbias vcmota sump sumn oxp oxn ota

* integrating capacitors with Rz
xrzp yp czp 0 rppd w=9u l=4u b=0 m=1
xcip sumn czp cap_cmim w=30u l=30u m=36
xrzn yn czn 0 rppd w=9u l=4u b=0 m=1
xcin sump czn cap_cmim w=30u l=30u m=36

* MRCs driven by this output
xr1o yp yn vcmbuf vcmbuf vc1 vc2 0 mrc_r1
xr20o yp yn vcmbuf vcmbuf vc1 vc2 0 mrc_r20
xr10d yp yn sumn sump vc1 vc2 0 mrc_r10

* MRCs into the summing node
xr1i vcmbuf vcmbuf sumn sump vc1 vc2 0 mrc_r1
xr10i vcmbuf vcmbuf sumn sump vc1 vc2 0 mrc_r10

* pin load and wiring
cpinp yp 0 1p
cpinn yn 0 1p
cwop yp 0 100f
cwon yn 0 100f
cwsp sump 0 50f
cwsn sumn 0 50f
.ends integ

* The MRCs pinch off well before +/-0.5 V per side, so the swing copies close the loop with
* plain resistors at gain -1, with the input common mode at vcm.
.subckt swing vdd en enb outp outn pbias vcm tc as ar vdiff=0
xbias vdd 0 en enb pbias vcm vc2 bias
x1 vdd 0 en enb pbias vcm sump sumn outp outn ota
rinp dp sumn 72.3k
rinn dn sump 72.3k
rfbp outp sumn 72.3k
rfbn outn sump 72.3k
cpinp outp 0 1p
cpinn outn 0 1p
vdp dp vcm {vdiff/2}
vdn vcm dn {vdiff/2}
etc tc 0 x1.tc 0 1
eas as 0 x1.as 0 1
ear ar 0 x1.ar 0 1
.ends swing

vdd vdd 0 {vdd}
vens vens 0 {vdd}
venbs venbs 0 0
ren vens en 1k
renb venbs enb 1k

* differential loop, voltage injection at the outputs
vidd vdd vdda 0
xa vdd vdda en enb vcma oxap oxan yap yan vcmba sumap suman integ
vrefa vcma vcmba 0
vinjap yap oxap dc 0 ac 0.5
vinjan yan oxan dc 0 ac 0.5 180

* differential loop, current injection at the outputs
xb vdd vdd en enb vcmb oxbp oxbn ybp ybn vcmbb sumbp sumbn integ
vrefb vcmb vcmbb 0
vinjbp ybp oxbp 0
vinjbn ybn oxbn 0
iinjbp 0 oxbp dc 0 ac 0.5
iinjbn 0 oxbn dc 0 ac 0.5 180

* The CMFB loop closes inside the cell, so it is driven from the vcm pin instead. The reference
* and sense pairs are matched, so the output common mode follows vcm as T/(1 + T).
xc vdd vdd en enb vcmc ocp ocn ocp ocn vcmbc sumcp sumcn integ
vrefc vcmc vcmbc dc 0 ac 1

* output swing of zero and +/-0.5 V per side
xz vdd en enb zp zn zpb zcm ztc zas zar swing vdiff=0
xp vdd en enb pp pn ppb pcm ptc pas par swing vdiff=-1
xn vdd en enb np nn npb ncm ntc nas nar swing vdiff=1

* Copies of M10 to M14, sized as in cells/ota.sch, sit at the cell's node voltages and give the
* saturation voltage by name, which survives the renumbering of the cell's devices.
xzs ztc zp zas ztc sg13_hv_pmos w=0.64u l=4u ng=1
xzr ztc zcm zar ztc sg13_hv_pmos w=0.64u l=4u ng=1
xzt vdd zpb ztc vdd sg13_hv_pmos w=3.2u l=2u ng=1
xpsp ptc pp pas ptc sg13_hv_pmos w=0.64u l=4u ng=1
xpsn ptc pn pas ptc sg13_hv_pmos w=0.64u l=4u ng=1
xpr ptc pcm par ptc sg13_hv_pmos w=0.64u l=4u ng=1
xpt vdd ppb ptc vdd sg13_hv_pmos w=3.2u l=2u ng=1
xnsp ntc np nas ntc sg13_hv_pmos w=0.64u l=4u ng=1
xnsn ntc nn nas ntc sg13_hv_pmos w=0.64u l=4u ng=1
xnr ntc ncm nar ntc sg13_hv_pmos w=0.64u l=4u ng=1

* Newton alone misses the operating point at slow with six bias cores in the deck, and ngspice's transient
* fallback then leaves some cores off. A 1 Tohm shunt at every node keeps the matrix regular.
.options rshunt=1e12

.control
set num_threads=1
op
let ibias_ua = i(vidd)*1e6
print ibias_ua

* triode margin of the sense devices (VDSAT - VSD, positive in triode) and tail saturation
let triode = vector(8)
let triode[0] = @n.xzs.nsg13_hv_pmos[vdss] - @n.xzs.nsg13_hv_pmos[vds]
let triode[1] = @n.xzr.nsg13_hv_pmos[vdss] - @n.xzr.nsg13_hv_pmos[vds]
let triode[2] = @n.xpsp.nsg13_hv_pmos[vdss] - @n.xpsp.nsg13_hv_pmos[vds]
let triode[3] = @n.xpsn.nsg13_hv_pmos[vdss] - @n.xpsn.nsg13_hv_pmos[vds]
let triode[4] = @n.xpr.nsg13_hv_pmos[vdss] - @n.xpr.nsg13_hv_pmos[vds]
let triode[5] = @n.xnsp.nsg13_hv_pmos[vdss] - @n.xnsp.nsg13_hv_pmos[vds]
let triode[6] = @n.xnsn.nsg13_hv_pmos[vdss] - @n.xnsn.nsg13_hv_pmos[vds]
let triode[7] = @n.xnr.nsg13_hv_pmos[vdss] - @n.xnr.nsg13_hv_pmos[vds]
let cmfb_triode_v = vecmin(triode)
let tail = vector(2)
let tail[0] = @n.xzt.nsg13_hv_pmos[vds] - @n.xzt.nsg13_hv_pmos[vdss]
let tail[1] = @n.xpt.nsg13_hv_pmos[vds] - @n.xpt.nsg13_hv_pmos[vdss]
let tail_sat_v = vecmin(tail)

* output common mode against vcm, and its move from zero to full swing
let cm_zero = (v(zp) + v(zn))/2 - v(zcm)
let cm_plus = (v(pp) + v(pn))/2 - v(pcm)
let cm_minus = (v(np) + v(nn))/2 - v(ncm)
let cm_offset_mv = 1000*cm_zero
let cm_shift_mv = 1000*max(abs(cm_plus - cm_zero), abs(cm_minus - cm_zero))
let swing_v = abs(v(np) - v(nn))
print cmfb_triode_v tail_sat_v cm_offset_mv cm_shift_mv swing_v

ac dec 40 1 1g

* differential loop gain by Tian's method
let tv = -(v(oxap)-v(oxan))/(v(yap)-v(yan))
let ix = 1 + i(vinjbp) - i(vinjbn)
let iy = i(vinjbn) - i(vinjbp)
let ti = ix/iy
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*ph(tdm)
meas ac gbw when tdm_db=0
meas ac dm_phase find tdm_ph when tdm_db=0
let gbw_mhz = gbw/1e6
let pm_deg = 180 + dm_phase
if pm_deg > 180
  let pm_deg = pm_deg - 360
end

* open-loop gain of the OTA as loaded in place
let aol = mag((v(oxap)-v(oxan))/(v(sumap)-v(suman)))
let aol_db = db(aol)
meas ac dc_gain_db find aol_db at=1

* common-mode loop
let hcm = (v(ocp)+v(ocn))/2
let tcm = hcm/(1 - hcm)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*ph(tcm)
meas ac cm_gbw when tcm_db=0
meas ac cm_phase find tcm_ph when tcm_db=0
let cmfb_pm_deg = 180 + cm_phase
if cmfb_pm_deg > 180
  let cmfb_pm_deg = cmfb_pm_deg - 360
end

print gbw_mhz pm_deg cmfb_pm_deg
.endc
.end
