* bias: start-up from en and from a supply ramp, reset delay against the control voltages' settling, power-down current

* copy a: steady supply, en steps up at 5 us
vdda vdda 0 {vdd}
vsa vdda vca 0
vena enas 0 pwl(0 0 5u 0 5.1u {vdd})
rena enas ena 1k
xba vca 0 ena enba pba vcma vc2a bias
xpa vca 0 ena pba enba rsta pdctl

* copy b: supply ramps from 0 in 10 us, en tied high
vddb vddb 0 pwl(0 0 10u {vdd})
renb vddb enb_in 1k
xbb vddb 0 enb_in enbb pbb vcmb vc2b bias
xpb vddb 0 enb_in pbb enbb rstb_b pdctl

* copy c: en held low
vddc vddc 0 {vdd}
vsc vddc vcc 0
renc enc 0 1k
xbc vcc 0 enc enbc pbc vcmc vc2c bias
xpc vcc 0 enc pbc enbc rstc pdctl

* copy d: the whole control chain from enable at code 63, for the settling of vcm, vc2 and vc1 against rstb
vddd vddd 0 {vdd}
vend ends 0 pwl(0 0 5u 0 5.1u {vdd})
rend ends end 1k
vcoded codes 0 {vdd}
rc0 codes c0 10k
rc1 codes c1 10k
rc2 codes c2 10k
rc3 codes c3 10k
rc4 codes c4 10k
rc5 codes c5 10k
xbd vddd 0 end enbd pbd vcmd vc2d bias
xpd vddd 0 end pbd enbd rstd pdctl
xdd vddd 0 end enbd pbd vc2d c0 c1 c2 c3 c4 c5 vtapd dac
xvd vddd 0 end enbd pbd vtapd vc1d vbuf

* its loads: six OTAs' mirrors (70 units) and vcm gates, the top level's wires and every MOS resistor gate
xgated vddd pbd vddd vddd sg13_hv_pmos w=280u l=2u ng=70
xcmd vddd vcmd vddd vddd sg13_hv_pmos w=24u l=5u ng=12
cpbd pbd 0 200f
cvcmd vcmd 0 300f
cenbd enbd 0 0.5p
crstd rstd 0 1p
cvc1d vc1d 0 400f
cvc2d vc2d 0 400f
ctapd vtapd 0 50f
xr1a vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r1
xr1b vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r1
xr1c vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r1
xr1d vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r1
xr1e vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r1
xr1f vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r1
xr5 vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r5
xr10a vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r10
xr10b vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r10
xr10c vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r10
xr10d vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r10
xr20a vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r20
xr20b vcmd vcmd vcmd vcmd vc1d vc2d 0 mrc_r20

* loads, the same on copies a to c
.subckt biasload vdd pbias vcm vc2 enb rstb
* core current, seen through a unit mirror into a diode
xmir imir pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xdio dio dio 0 0 sg13_hv_nmos w=4u l=5u ng=1
vmir imir dio 0
* about 60 unit mirrors elsewhere on pbias
xgate vdd pbias vdd vdd sg13_hv_pmos w=240u l=2u ng=60
* the DAC string returns about 4 uA into vc2
xstr vc2 pbias vdd vdd sg13_hv_pmos w=3.2u l=2u ng=1
cvcm vcm 0 1p
cvc2 vc2 0 2p
cenb enb 0 0.5p
crst rstb 0 1p
.ends biasload
xla vdda pba vcma vc2a enba rsta biasload
xlb vddb pbb vcmb vc2b enbb rstb_b biasload
xlc vddc pbc vcmc vc2c enbc rstc biasload

* Vov2 as the MRC devices gated at vc2 see it: a triode device with its source at vcm and 10 mV
* across it, gated at vc2 and at vc2 - 0.1 V. The conductance over its slope is the overdrive.
esr sr 0 vcma 0 1
vdr dr sr 0.01
eg1 g1 0 vc2a 0 1
vg2 g1 g2 0.1
vt1 dr d1 0
vt2 dr d2 0
xt1 d1 g1 sr 0 sg13_hv_nmos w=18u l=6.25u ng=2
xt2 d2 g2 sr 0 sg13_hv_nmos w=18u l=6.25u ng=2

* With en low most nodes are held only by leakage, and Newton then missed the operating point at 0 C and the
* en edge stopped at 70 C with "timestep too small". A 1 Tohm shunt at every node keeps the matrix regular;
* its few picoamperes do not show in the figures here.
.options rshunt=1e12

.control
save vdda vddb vddd ena enb_in rsta vcma vc2a vcmd vc2d vc1d rstd vsa#branch vt1#branch vt2#branch vsc#branch v.xla.vmir#branch v.xlb.vmir#branch
tran 20n 100u 0 50n

* final current and the last time outside the 2% band; a core that never starts counts the whole window
meas tran ia avg v.xla.vmir#branch from=90u to=100u
meas tran ib avg v.xlb.vmir#branch from=90u to=100u
let outa = abs(v.xla.vmir#branch / ia - 1) gt 0.02
let outb = abs(v.xlb.vmir#branch / ib - 1) gt 0.02
let start_en_us = 1e6 * (vecmax(time * outa) - 5u)
let start_ramp_us = 1e6 * vecmax(time * outb)
if ia < 0.5u
  let start_en_us = 95
end
if ib < 0.5u
  let start_ramp_us = 100
end
let startup_us = start_en_us
if start_ramp_us > start_en_us
  let startup_us = start_ramp_us
end
let ibias_ua = 1e6 * ia

meas tran vcm_v avg v(vcma) from=90u to=100u
meas tran vc2_v avg v(vc2a) from=90u to=100u
meas tran g1 avg vt1#branch from=90u to=100u
meas tran g2 avg vt2#branch from=90u to=100u
let vov2_v = 0.1 * g1 / (g1 - g2)

let ena_n = v(ena) / v(vdda)
meas tran ten when ena_n = 0.5 rise=1
let rst_n = v(rsta) / v(vdda)
let rst_delay_us = 95
if vecmax(rst_n) > 0.6
  meas tran trst when rst_n = 0.5 rise=1
  let rst_delay_us = 1e6 * (trst - ten)
end

meas tran ioff avg vsc#branch from=60u to=100u
let idd_off_na = 1e9 * ioff
meas tran ion avg vsa#branch from=90u to=100u
let idd_on_ua = 1e6 * ion

* copy d: the last time outside 1 mV of the final value, from en, and the release of rstb
meas tran vcmd_end avg v(vcmd) from=90u to=100u
meas tran vc2d_end avg v(vc2d) from=90u to=100u
meas tran vc1d_end avg v(vc1d) from=90u to=100u
let vcm_settle_us = 1e6 * (vecmax(time * (abs(v(vcmd) - vcmd_end) gt 1m)) - 5u)
let vc2_settle_us = 1e6 * (vecmax(time * (abs(v(vc2d) - vc2d_end) gt 1m)) - 5u)
let vc1_settle_us = 1e6 * (vecmax(time * (abs(v(vc1d) - vc1d_end) gt 1m)) - 5u)
let settle_us = vcm_settle_us
if vc2_settle_us > settle_us
  let settle_us = vc2_settle_us
end
if vc1_settle_us > settle_us
  let settle_us = vc1_settle_us
end
let rstd_n = v(rstd) / v(vddd)
let release_us = 1e6 * (vecmax(time * (rstd_n lt 0.5)) - 5u)
let rst_margin_us = release_us - settle_us

print vcm_settle_us vc2_settle_us vc1_settle_us settle_us release_us rst_margin_us
print startup_us start_en_us start_ramp_us ibias_ua vcm_v vc2_v vov2_v rst_delay_us idd_off_na idd_on_ua
.endc
.end
