Behavioural model
=================

model/risbi.va is a Verilog-A model of the whole filter for system simulation. It is compiled by OpenVAF and
loaded into ngspice with ``pre_osdi``. It is built as half-circuits: every node is the deviation of one side
from its common mode, so a differential signal is twice it. Its pins are inp, inn, outp, outn and vcm, and the
tune code is a parameter (``code``). It has no supply, enable or code pins, and it holds no power-down or
wake-up behaviour.

The model runs at ngspice's temperature (``.temp``, read as ``$temperature``). Each parameter ``p`` is given
at ``tnom`` (27 C) with two more, ``p_t1`` and ``p_t2``, so that it takes p + p_t1 dT + p_t2 dT^2 at
dT = T - tnom. Process and supply are not parameters: a model card holds one process corner at one supply.

The model bench (benches/model.py) makes the card. It runs under signoff at each corner, fits every block at
the corner's process and supply at 0, 27 and 70 C, and takes each parameter as the quadratic through its three
values, so the card meets every block fit exactly at those temperatures. It then compiles the model and
compares it with the transistor filter at codes 0, 31 and 63 and at 0, 27 and 70 C. ``make model`` runs it at
typical and prints the comparison, and ``make record-model`` runs it at every corner and writes
doc/records/model_points.csv.

Equations
---------

Each resonator is two integrators in a loop through the MOS resistor R0, as in the transistor filter, and the
input, damping and coupling resistors join them as in spice/risbi.spice. A crossed pair of wires there is a
sign change here.

An integrator inverts. Its summing node s holds the capacitance cn to ground, and its output o reaches s
through the lead resistance rz in series with c. The lead node between them holds cz and the output co, the
layout's capacitance there. The OTA is a dominant pole and a zero-pole pair,

    A(s) = a0 / (1 + s / (2 pi fp1)) * (1 + s tz) / (1 + s tp),

followed by a smooth limit of its output per side,

    u = q / (1 + |q / vlim|^n)^(1/n),

and an output impedance between u and the output pin o,

    Zout(s) = rout + rdc / (1 + s rdc cout).

rout is the OTA's output resistance in the band and rdc the rest of its resistance at DC, which the Miller
capacitor shunts above the dominant pole (cout). Zout is 4.2 kohm at -28 deg at 100 kHz at typical, against
32 kohm of the integrating capacitor there. Inside the resonator the OTA's output over its input at 100 kHz is
so about 185 rather than the 260 of its own gain (in-circuit figures from the resonator bench at typical),
which lowers each integrator's loop gain and moves its phase. Every MOS resistor's current is drawn from the
output that drives it, together with the terminal load described below, so that the OTA's load is right at every
code. The integrator is built from ``ddt`` only, since OpenVAF simulates continuous time and takes no event
functions.

A MOS resistor carries the per-side current

    i = G u (1 + a3 (2u)^2 + a5 (2u)^4) - cf du_far/dt,

where u is the per-side voltage across it, so 2u is the differential voltage. G = vd (g0 + g1 vd + g2 vd^2)
with vd = VC1 - VC2, and a3 and a5 are quadratics in vd. The odd terms make f0 fall as the amplitude grows.
cf is the feed capacitance of the channel under the gate, a sixth of the gate's capacitance to first order, and
is linear in vd. The input resistor's conductance also follows the common mode of the inputs above vcm by the
slope kcm (a quadratic in vd), a straight line fitted from -100 to +100 mV. The inputs may sit anywhere from
vcm - 50 mV to vcm + 50 mV, but the model bench compares model and transistors at vcm + 50 mV only.

Each terminal of a MOS resistor drives two devices, one gated by VC1 and one by VC2, which lead to opposite
sides of the far pair. Only the difference of their conductances, G, arrives, but the terminal sees their sum.
In the half-circuit the rest is a conductance gt (a quadratic in vd) from every terminal to the common mode, in
parallel with the gate and junction capacitance ct (linear in vd). For mrc_r1 at typical gt is 51 uS at every
code, against a G of 20 uS at code 0 and 47 uS at code 63, so an OTA sees 3.5 times G at code 0 and 2.1 times
at code 63. ct is about 90 fF. Both load the outputs, the summing nodes and the input pins (through the
source resistance there).

The DAC, buffer and bias give vd = vd0 + vd_step * code, and vcm.

Fit
---

The bench fits the parameters in this order, every block with the corner's models and supply from signoff's
header, and every row but the last at 0, 27 and 70 C.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - vd0, vd_step, vc2, vcm
     - bias, DAC and buffer together, operating point at codes 0, 21, 42 and 63, straight line through
       VC1 - VC2
   * - g0, g1, g2, a3, a5 of each MOS resistor
     - each MOS resistor cell, DC sweep of +-1 V differential at nine values of vd; G is the slope at zero,
       and the odd terms are fitted over the swing on top of it
   * - cf, gt and ct of each MOS resistor
     - the same cells, AC at 100 kHz with one side driven and the other held at vcm. cf is the imaginary part
       of the current that arrives at the far side, and gt and ct are the current drawn from the driven side
       less G
   * - kcm
     - mrc_r5, DC sweep of its far side's common mode from -100 to +100 mV at each vd
   * - rz, c_kit
     - the kit's rppd and MIM devices as drawn, AC at 100 kHz
   * - cz, co, and cn's wiring
     - the drawn resonator's netlist, read rather than simulated. Each is the capacitance from that node to
       every other net, a capacitor to the other side of the pair counted twice, averaged over both sides and
       both integrators. The integrating capacitor's own wiring is left to c and the OTA's to its fit
   * - a0, fp1, tz, tp, rout, rdc, cout, cn
     - the OTA as drawn (its schematic with the wiring capacitance that the drawn resonator's netlist gives
       its first OTA, each net outside the OTA taken as AC ground) in the output integrator of the third
       resonator, loaded by its MOS resistors and wires at code 31, AC from 1 Hz to 150 kHz twice, once with a voltage injected at the outputs and once with a
       current. The two runs give A and Zout at each frequency from vout = A vin - Zout iout. a0 is A at
       1 Hz, fp1 and the lead or lag pair are fitted to the complex A over 60 to 150 kHz, and rout and cout
       to Zout over the same band with rdc from its DC value
   * - vlim, n
     - the OTA at a gain of -1, driven past its output range up to its largest output
   * - c
     - c_kit plus the layout's wiring. The wiring is found once, at code 31 and 27 C, where the model's own
       resonator (module risbi_resonator), damped to Q = 10 with exact resistors, meets the f0 of the
       extracted resonator damped alike

Every block bench takes pbias, vc2 and vcm from the bias, DAC and buffer together at the code, as in the
filter. The OTA's band holds f0 from code 0 to 63 at typical (62 to 150 kHz). At slow, f0 at code 0 is about
50 kHz, and at fast, f0 at code 63 is about 192 kHz, so there the fitted OTA is extrapolated.

The wiring capacitance is the only calibration against a drawn block, and it takes only f0, which the OTA's
finite gain barely moves. At typical it is 369 fF (0.8% of c), nearly all of it the extracted coupling from
each integrator's output to its lead node (360 fF). The layout's other capacitance comes in from the netlist,
at typical 2.05 pF per side at each lead node (cz), 1.84 pF at each output (co) and 43 fF at each summing
node. The same three come out at every corner, since the extraction does not follow the cap corner.
It is kept at every temperature, since the MIM is flat and its own change comes from the kit. Every other
parameter comes from a block run, so a change in the OTA, the MOS resistors or the control voltages shows in
the model and in the rows below. The lead resistance is the kit's rppd (123 ohm at typical), and the
bandwidth and gain are not fitted anywhere. The resonator that fixes c has, at typical, a bandwidth of
10.310 kHz drawn and 10.297 kHz modelled (-0.13%), which is a check rather than a fit (-0.11% at slow and
-0.15% at fast, commit 4732c43).

Range
-----

.. list-table::
   :header-rows: 1

   * - Quantity
     - Fitted over
     - Checked over (rows model_f0_span, model_bw_span, model_gain_span)
   * - Tune code
     - control voltages at 0, 21, 42, 63, MOS resistors over the vd of codes 0 to 63, OTA and wiring at 31
     - 0, 31 and 63
   * - Temperature
     - 0, 27 and 70 C, quadratic between
     - 0, 27 and 70 C
   * - Supply and process
     - one card for each corner (ss at 3.0 V, tt at 3.3 V, ff at 3.6 V)
     - the same three
   * - Amplitude
     - MOS resistors up to +-1 V differential across each (2 Vpp at the input), OTA limit past its swing
     - small signal (AC)
   * - Frequency
     - OTA from 60 to 150 kHz, MOS resistors' feed at 100 kHz
     - 35 to 260 kHz AC, from which f0, the -3 dB band and the gain at f0 are read

Outside these the model extrapolates. Its large-signal use is covered by the THD bench below, at each
corner's own temperature only.

Agreement with the transistors
------------------------------

The transistor filter uses the resonator extracted from its layout (capacitance only) with the other blocks as
schematics, and the model is fitted from the same netlists. The figures come from
``signoff sim signoff/risbi.toml model --corner CORNER --samples 0`` at commit 4732c43, run by hand at each
corner (model_points.csv of each run), before Rb gained its rsil part. doc/records/model_points.csv holds the
runs of ``make record-model`` at commit 76e4dc7, with Rb as built, whose worst errors are -0.059% in f0,
-0.098% in bandwidth and +0.030 dB in gain at f0, all at fast. Errors are the model's less the transistors'. The limits are 1% for f0, 2% for the bandwidth and 0.2 dB for the gain at f0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Code
     - f0, transistors (kHz)
     - f0 error
     - Bandwidth, transistors (kHz)
     - Bandwidth error
     - Gain at f0, transistors (dB)
     - Gain error (dB)
   * - typical
     - 0
     - 0
     - 62.63
     - +0.025%
     - 6.221
     - -0.012%
     - -0.597
     - -0.004
   * - typical
     - 0
     - 31
     - 104.57
     - +0.015%
     - 10.469
     - -0.006%
     - +0.157
     - +0.011
   * - typical
     - 0
     - 63
     - 148.93
     - +0.005%
     - 14.969
     - -0.010%
     - +0.969
     - +0.029
   * - typical
     - 27
     - 0
     - 64.07
     - -0.004%
     - 6.361
     - -0.042%
     - -0.550
     - -0.004
   * - typical
     - 27
     - 31
     - 106.00
     - -0.010%
     - 10.610
     - -0.032%
     - +0.188
     - +0.010
   * - typical
     - 27
     - 63
     - 149.53
     - -0.016%
     - 15.083
     - -0.052%
     - +0.953
     - +0.026
   * - typical
     - 70
     - 0
     - 65.25
     - -0.037%
     - 6.464
     - -0.075%
     - -0.608
     - -0.008
   * - typical
     - 70
     - 31
     - 106.44
     - -0.041%
     - 10.643
     - -0.080%
     - +0.097
     - +0.005
   * - typical
     - 70
     - 63
     - 148.11
     - -0.046%
     - 14.909
     - -0.016%
     - +0.787
     - +0.019
   * - slow
     - 0
     - 0
     - 49.66
     - +0.011%
     - 4.941
     - -0.027%
     - -0.572
     - +0.002
   * - slow
     - 0
     - 31
     - 82.90
     - +0.008%
     - 8.306
     - -0.019%
     - +0.178
     - +0.014
   * - slow
     - 0
     - 63
     - 118.08
     - +0.002%
     - 11.859
     - -0.030%
     - +0.986
     - +0.029
   * - slow
     - 27
     - 0
     - 50.84
     - -0.010%
     - 5.057
     - -0.041%
     - -0.508
     - +0.002
   * - slow
     - 27
     - 31
     - 84.13
     - -0.009%
     - 8.433
     - -0.031%
     - +0.228
     - +0.013
   * - slow
     - 27
     - 63
     - 118.77
     - -0.012%
     - 11.987
     - -0.052%
     - +0.994
     - +0.026
   * - slow
     - 70
     - 0
     - 51.83
     - -0.034%
     - 5.149
     - -0.065%
     - -0.504
     - -0.001
   * - slow
     - 70
     - 31
     - 84.64
     - -0.033%
     - 8.486
     - -0.045%
     - +0.195
     - +0.009
   * - slow
     - 70
     - 63
     - 117.91
     - -0.035%
     - 11.847
     - -0.061%
     - +0.889
     - +0.020
   * - fast
     - 0
     - 0
     - 80.77
     - +0.038%
     - 8.009
     - +0.001%
     - -0.634
     - -0.012
   * - fast
     - 0
     - 31
     - 134.91
     - +0.022%
     - 13.490
     - +0.003%
     - +0.130
     - +0.008
   * - fast
     - 0
     - 63
     - 192.14
     - +0.008%
     - 19.325
     - +0.005%
     - +0.949
     - +0.030
   * - fast
     - 27
     - 0
     - 82.51
     - +0.002%
     - 8.175
     - -0.037%
     - -0.620
     - -0.011
   * - fast
     - 27
     - 31
     - 136.50
     - -0.010%
     - 13.639
     - -0.036%
     - +0.126
     - +0.006
   * - fast
     - 27
     - 63
     - 192.53
     - -0.021%
     - 19.386
     - -0.048%
     - +0.897
     - +0.026
   * - fast
     - 70
     - 0
     - 83.78
     - -0.040%
     - 8.263
     - -0.106%
     - -0.822
     - -0.019
   * - fast
     - 70
     - 31
     - 136.62
     - -0.049%
     - 13.607
     - -0.077%
     - -0.086
     - -0.002
   * - fast
     - 70
     - 63
     - 190.05
     - -0.059%
     - 19.050
     - -0.124%
     - +0.612
     - +0.017

Every row is met at every corner. The worst errors are -0.06% in f0 (fast, code 63, 70 C), -0.12% in
bandwidth (fast, code 63, 70 C) and +0.029, +0.029 and +0.030 dB in the gain at f0 at typical, slow
and fast, all three at code 63 and 0 C. The gain error still grows with the code, from about -0.01 dB at code 0
to +0.03 dB at code 63, which is a tenth of what it was before the MOS resistors' terminals and the layout
capacitance were modelled (doc/failures.rst, notes "Model gain off at codes 0 and 63" and the two after it).

Row model_f0 compares the two at the transistor filter's trimmed code at the corner's own temperature:
-0.013% at typical (code 27), +0.013% at slow (code 47) and -0.061% at fast (code 9, where the model alone
trims to 10). The bandwidth there is within -0.04%, -0.03% and -0.11%, and the gain at f0 within +0.008,
+0.022 and -0.014 dB.

Distortion and phase
--------------------

The THD bench (benches/thd.py) fits the model as the model bench does and takes the same trimmed code. It
sweeps the model's input from 30 mVpp to 4 Vpp at 100 kHz, and the tone from 90 to 110 kHz at 300 mVpp. It
then runs the transistor filter (extracted resonator) with tones of 30, 300 and 1000 mVpp from its settled
state, 60 periods to settle and 10 to measure, and the output noise by .noise at the same code. The figures
below come from ``make thd-sweep`` at commit 453df2f. Phases are those of the output tone against the input,
and inputs are differential. They were made with the earlier model, fitted at one temperature with rz set
against the resonator's bandwidth and without the OTA's output impedance. doc/records/thd_summary.csv and
thd_CORNER.csv now hold ``make thd-sweep`` at commit 76e4dc7 with the model as built: from 30 to 300 mVpp the
transistors' phase falls 5.03, 6.08 and 3.72 deg at typical, slow and fast and the model's 5.19, 6.40 and
2.97 deg, the 1 dB compression lies at 1032, 1021 and 1430 mVpp, and the dynamic range is 67.5, 68.6 and
68.7 dB. The discussion below was not redone with these.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD at 300 mVpp, transistors / model (dBc)
     - Phase at 30 mVpp, transistors / model (deg)
     - Phase at 300 mVpp, transistors / model (deg)
     - Phase change 30 to 300 mVpp, transistors / model (deg)
     - THD at 1 Vpp, transistors / model (dBc)
     - Phase at 1 Vpp, transistors / model (deg)
   * - typical
     - -76.0 / -73.7
     - 10.89 / 13.91
     - 5.93 / 8.68
     - -4.96 / -5.24
     - -59.7 / -54.7
     - -24.0 / -59.8
   * - slow
     - -71.8 / -71.3
     - 7.71 / 10.81
     - 1.57 / 4.25
     - -6.14 / -6.56
     - -50.3 / -53.6
     - -30.2 / -94.5
   * - fast
     - -80.7 / -80.3
     - -21.08 / -17.76
     - -24.90 / -20.91
     - -3.82 / -3.14
     - -68.2 / -60.4
     - -57.7 / -65.2

Up to 300 mVpp the model holds THD within 2.3 dB of the transistors and the phase change with amplitude within
0.7 deg. Its phase leads by 3.0 to 3.3 deg at small signal, from the f0 and bandwidth offsets above. At 1 Vpp
it is no longer a bound: its THD is 5.0 and 7.8 dB higher than the transistors' at typical and fast but
3.3 dB lower at slow, and its phase falls 36, 64 and 8 deg further at typical, slow and fast. The model so
serves the application's 300 mVpp and shows where overload begins, but not how the filter distorts in it.

The transistor filter's phase falls by 3.8 to 6.1 deg from 30 to 300 mVpp, which the stretch row
phase_amplitude holds at 1 deg and misses (doc/error_budget.rst, section "Phase against amplitude"). In the
model the MOS resistors' odd terms do this, since they lower f0 as the amplitude grows. A receiver that reads
the carrier's phase must either hold the input amplitude or correct for it.

The model's THD levels off near -53 dBc (-57 dBc at fast) past about 1 Vpp while the gain falls, and does not reach -46 dBc. The
OTAs stay under their limit: in a model tone of 2 Vpp at typical, run by hand from the THD bench's deck with the
model's internal nodes saved, the largest integrator output is 0.49 V per side (x1) against a limit of 0.72 V.
The compression comes from the MOS resistors' odd terms, above all in the input resistor, which carries the
whole input. The odd terms are fitted over +-1 V across a resistor, which the input resistor reaches at 2 Vpp,
so above 2 Vpp the sweep extrapolates the fit and only shows the trend. "Not reached" below holds up to 2 Vpp.
The 1 dB compression points lie inside the fitted range, and the top of the dynamic range is the input there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input at -46 dBc
     - Input at 1 dB compression (mVpp)
     - Output noise, 95 to 105 kHz (uVrms)
     - Dynamic range (dB)
     - Worst THD from 90 to 110 kHz at 300 mVpp (dBc)
   * - typical
     - not reached
     - 1219
     - 137.5
     - 69.1
     - -72.0
   * - slow
     - not reached
     - 1096
     - 126.1
     - 69.3
     - -69.5
   * - fast
     - not reached
     - 1231
     - 155.5
     - 67.5
     - -77.0

The dynamic range is the output's rms at the compression point over the output noise in the band. The THD
bench's transistor tones run at 25 ns steps (bench phase runs its own at 50 ns, where only the change between
two levels counts). At 100 ns, Gear integration moved the filter's f0 enough that the tone's
phase came out 3 deg behind the AC, while at 25 ns the 30 mVpp tone is within 0.25 deg of it (3.32 against
3.57 deg at typical, commit 8ad9d4e).

Miller capacitor fault
----------------------

The planted fault ota_miller (tests/faults/ota_miller.patch) shrinks both Miller capacitors of the OTA to a
tenth of their area. It was applied to a clone of commit 8ad9d4e, which was then built with
``make netlist venv core``, and the model bench was run at typical
(``signoff sim signoff/risbi.toml model --corner tt_3v3_27 --samples 0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Without the fault (make record-model)
     - With the fault
   * - OTA gain-bandwidth (MHz)
     - 25.7
     - 229.9
   * - OTA dominant pole (Hz)
     - 1590
     - 14211
   * - OTA DC gain (dB)
     - 84.2
     - 84.2
   * - OTA phase lead at 100 kHz (deg)
     - 0.139
     - 0.034
   * - summing node capacitance cn (fF)
     - 168
     - 211
   * - fitted rz (ohm)
     - 277.7
     - 27.4
   * - model gain at f0 (dB)
     - -0.284
     - -0.277
   * - model f0 error
     - +0.059%
     - +0.053%

The fault moves the model's gain-bandwidth by a factor of 8.9, and the row ota_pm catches it in the sign-off.
In that earlier model the gain at f0 hardly moved, because the patch changes the OTA's schematic but not the
drawn resonator, whose extracted netlist keeps its own OTAs, and the calibration against that resonator's
bandwidth took the OTA's changed phase into rz, which fell by 250 ohm.

The model of commit 1be8e98 has no such calibration. rz is the kit's rppd, and the OTA's gain and output
impedance go into the model as the OTA bench measures them, so the fault reaches the model while the
transistor filter keeps the drawn OTAs. Since commit 4732c43 the OTA is fitted as its schematic plus the
drawn wiring capacitance, so a change in the schematic still reaches the model. The fault has not yet been run
against rows model_bw_span and model_gain_span, so whether they catch it is open.

What the model leaves out
-------------------------

The model has no noise, supply dependence or power-down. Supply and process enter only through the fit at
each corner, so a card holds at the corner's process and supply, from 0 to 70 C. Only the input resistor
follows the common mode, and the OTA's common-mode loop is ideal. The OTA is fitted at code 31, and its load
at other codes enters through the output impedance only. The MOS resistors' terminal conductance gt is linear,
so it does not follow the odd terms at large swing. The layout's capacitance between the two integrators of a
resonator and between the lead nodes is taken to the common mode, and the top level's estimated wire loads at
the outputs (100 fF per side) and the testbench's 1 pF load are left out.
