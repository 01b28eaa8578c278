* dac: VC1 - VC2 against code, steps, settling and current when off

.csparam supply={vdd}

vdd vdd 0 {vdd}
vsup vdd vdda 0
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k

* pbias from a diode and an ideal sink, pulled up by en as in the bias
xpb pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1
ipb pbias 0 5u
xpu pbias en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

vvc2 vc2 0 1.9

* binary count, one code every microsecond, through the pins' source resistance. With 5 ns edges
* ngspice stopped on "timestep too small" at tt and ff, so the edges are 20 ns.
vcode0 code0s 0 pulse(0 {vdd} 1u 20n 20n 0.98u 2u)
vcode1 code1s 0 pulse(0 {vdd} 2u 20n 20n 1.98u 4u)
vcode2 code2s 0 pulse(0 {vdd} 4u 20n 20n 3.98u 8u)
vcode3 code3s 0 pulse(0 {vdd} 8u 20n 20n 7.98u 16u)
vcode4 code4s 0 pulse(0 {vdd} 16u 20n 20n 15.98u 32u)
vcode5 code5s 0 pulse(0 {vdd} 32u 20n 20n 31.98u 64u)
rcode0 code0s code0 10k
rcode1 code1s code1 10k
rcode2 code2s code2 10k
rcode3 code3s code3 10k
rcode4 code4s code4 10k
rcode5 code5s code5 10k

* pin and enable wiring as in the top level
xwen en 0 cparasitic c=50f
xwenb enb 0 cparasitic c=200f
xwc0 code0 0 cparasitic c=50f
xwc1 code1 0 cparasitic c=50f
xwc2 code2 0 cparasitic c=50f
xwc3 code3 0 cparasitic c=50f
xwc4 code4 0 cparasitic c=50f
xwc5 code5 0 cparasitic c=50f
xdac vdda 0 en enb pbias vc2 code0 code1 code2 code3 code4 code5 vtap dac

* tap wire and the buffer's input gate
xw vtap 0 cparasitic c=50f
cgate vtap 0 50f

* The code edges stopped the run at slow with "timestep too small" until a 1 Tohm shunt at every node
* kept the matrix regular. It draws picoamperes against the string's 4 uA.
.options rshunt=1e12

.control
set num_threads=1
save vtap vc2 vsup#branch
tran 10n 64u 0 50n

* VC1 - VC2 near the end of each code
let vdiff = vector(64)
let code = 0
while code < 64
  let tk = (code + 0.9) * 1u
  meas tran vk find v(vtap) at=$&tk
  meas tran ck find v(vc2) at=$&tk
  let vdiff[code] = vk - ck
  let code = code + 1
end
meas tran ion avg vsup#branch from=63.5u to=64u
let istring_ua = 1e6 * ion

let steps = vdiff[1,63] - vdiff[0,62]
let step0_mv = 1e3 * steps[0]
let step63_mv = 1e3 * steps[62]
let min_step_mv = 1e3 * vecmin(steps)
let max_step_mv = 1e3 * vecmax(steps)
let monotonic = vecmin(steps) gt 0
let vdiff0_v = vdiff[0]
let vdiff31_v = vdiff[31]
let vdiff63_v = vdiff[63]
print vdiff0_v vdiff31_v vdiff63_v istring_ua
print step0_mv step63_mv min_step_mv max_step_mv monotonic

* 31 to 32 at 32 us toggles every bit; settled within 0.5 mV
meas tran vend find v(vtap) at=32.9u
let outside = (abs(v(vtap) - vend) gt 0.5m) * (time gt 32u) * (time lt 32.9u)
let settle_ns = 1e9 * (vecmax(time * outside) - 32u)
print settle_ns

* en low: pbias at vdd and vc2 pulled down
alter ven dc = 0
alter ipb dc = 0
alter vvc2 dc = 0
alter venb dc = supply
op
let idd_off_na = vsup#branch * 1e9
print idd_off_na
.endc
.end
