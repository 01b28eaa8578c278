* vbuf: loop gain of the VC1 buffer with every MOS resistor gate on vc1

vdd vdd 0 {vdd}
vsup vdd vdda 0
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k

* the bias cell, so that the buffer's current follows its constant-gm core at every corner
xbias vdd 0 en enb pbias vcmb vc2b bias

vtap vtap 0 dc 2.23 ac 1
vvc2 vc2 0 1.9
vvcm cm 0 0.79

xbuf vdda 0 en enb pbias vtap vc1 vbuf

* the top level's MOS resistors, both sides at vcm
xr1a cm cm cm cm vc1 vc2 0 mrc_r1
xr1b cm cm cm cm vc1 vc2 0 mrc_r1
xr1c cm cm cm cm vc1 vc2 0 mrc_r1
xr1d cm cm cm cm vc1 vc2 0 mrc_r1
xr1e cm cm cm cm vc1 vc2 0 mrc_r1
xr1f cm cm cm cm vc1 vc2 0 mrc_r1
xr5 cm cm cm cm vc1 vc2 0 mrc_r5
xr10a cm cm cm cm vc1 vc2 0 mrc_r10
xr10b cm cm cm cm vc1 vc2 0 mrc_r10
xr10c cm cm cm cm vc1 vc2 0 mrc_r10
xr10d cm cm cm cm vc1 vc2 0 mrc_r10
xr20a cm cm cm cm vc1 vc2 0 mrc_r20
xr20b cm cm cm cm vc1 vc2 0 mrc_r20
xw vc1 0 cparasitic c=400f

.control
set num_threads=1
op
let ibias_ua = i(vsup)*1e6
let offset_mv = (v(vc1) - v(vtap))*1e3
print ibias_ua offset_mv

ac dec 40 1 1g

* The feedback is a wire inside the cell, so the loop has no point outside it to break. The input
* pair sees vtap and vc1 alike, so vc1 = T/(1 + T) vtap gives T. Tian's method on a copy of the
* cell with that gate broken out agrees within half a degree.
let h = v(vc1)/v(vtap)
let t = h/(1 - h)
let t_db = db(t)
let t_ph = 180/pi*ph(t)
meas ac gbw when t_db=0
meas ac loop_phase find t_ph when t_db=0
meas ac dc_gain_db find t_db at=1
let gbw_mhz = gbw/1e6
let pm_deg = 180 + loop_phase
if pm_deg > 180
  let pm_deg = pm_deg - 360
end

print gbw_mhz pm_deg dc_gain_db
.endc
.end
