* RISBI resonator alone: one damped resonator, peak gain and excess phase at 100 kHz

* The damping and input resistors are the bench's own and exact, so the peak gain is Rd/Rin = 1
* (0 dB) for ideal integrators, and every bit of it comes from the integrators' excess phase.
.param rdamp=734k

vdd vdd 0 {vdd}
vens vens 0 {vdd}
venbs venbs 0 0
ren vens en 1k
renb venbs enb 1k
rrst vens rstb 1k

* pbias, vcm and vc2 at the bias cell's own values at each corner (corner parameters, from its schematic
* with this bench's load), through about the cell's output resistances. The bias cell is not drawn, and a
* fixed current would leave out how its constant-gm current moves the OTAs' GB between corners.
vpb pbs 0 {pbias_v}
rpb pbs pbias 20k
vcms vcms 0 {vcm_v}
rcm vcms vcm 1k
vc2s vc2s 0 {vc2_v}
rc2 vc2s vc2 1k
vtune vc1s vc2s 0.32
rc1 vc1s vc1 1k
evcm vcmbuf 0 vcm 0 1

xres vdd 0 en enb rstb pbias vcm vc1 vc2 sump sumn xp xn resonator

* input and damping, a crossed side is a negative weight
vinp inp vcmbuf dc 0 ac 0.5
vinn vcmbuf inn dc 0 ac 0.5
rinp inp sump {rdamp}
rinn inn sumn {rdamp}
rdp xn sump {rdamp}
rdn xp sumn {rdamp}

* next stage: two MOS resistor inputs and the wiring to them
cloadp xp 0 200f
cloadn xn 0 200f

.options rshunt=1e12

.control
set num_threads=1
op
let ibias_ua = -i(vdd)*1e6
print ibias_ua
let vc1_v = v(vc1)
let vc2_v = v(vc2)
let pbias_v = v(pbias)
let vcm_v = v(vcm)
print vc1_v vc2_v vcm_v pbias_v

ac lin 1801 60k 150k
let gain = db((v(xp)-v(xn))/(v(inp)-v(inn)))
meas ac peak_gain_db max gain
let edge = peak_gain_db - 3.0103
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=1
let f_peak_khz = sqrt(f_low*f_high)/1e3
let q = sqrt(f_low*f_high)/(f_high - f_low)
let excess_phase_deg = 180/pi*(10^(peak_gain_db/20) - 1)/(2*q)
print f_peak_khz q excess_phase_deg
.endc
.end
