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
xrzp yp czp 0 rppd w=4u l=4u b=0 m=1
xcip sumn czp cap_cmim w=121u l=121u m=1
xrzn yn czn 0 rppd w=4u l=4u b=0 m=1
xcin sump czn cap_cmim w=121u l=121u m=1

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

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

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

.control
set num_threads=1
op
let ibias_ua = i(vidd)*1e6
print ibias_ua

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
