Behavioural model
=================

model/risbi.va is a Verilog-A model of the whole filter for system simulation. It is compiled by OpenVAF and
loaded into ngspice with ``pre_osdi``. It is built as half-circuits: every node is the deviation of one side
from its common mode, so a differential signal is twice it. Its pins are inp, inn, outp, outn and vcm, and the
tune code is a parameter (``code``). It has no supply, enable or code pins, and it holds no power-down or
wake-up behaviour.

Every parameter comes from block simulations at the corner being modelled, made by the model bench
(benches/model.py). The bench runs under signoff at each corner, fits the parameters, compiles the model,
finds the model's own trimmed code, then walks the transistor filter from that code to its own trimmed code
and compares the two there. Row model_f0 holds the model's f0 within 1% of the transistor filter's at that
code at every corner. ``make model`` runs it at typical and prints the comparison.

Equations
---------

Each resonator is two integrators in a loop through the MOS resistor R0, as in the transistor filter, and the
input, damping and coupling resistors join them as in spice/risbi.spice. A crossed pair of wires there is a
sign change here.

An integrator inverts. Its summing node s holds the capacitance cn to ground, and its output o reaches s
through the lead resistance rz in series with c. The OTA is a dominant pole and a zero-pole pair,

    A(s) = a0 / (1 + s / (2 pi fp1)) * (1 + s tz) / (1 + s tp),

followed by a smooth limit of its output per side,

    o = q / (1 + |q / vlim|^n)^(1/n).

The integrator is built from ``ddt`` only, since OpenVAF simulates continuous time and takes no event
functions.

A MOS resistor carries the per-side current

    i = G u (1 + a3 (2u)^2 + a5 (2u)^4) - cf du_far/dt,

where u is the per-side voltage across it, so 2u is the differential voltage. G = vd (g0 + g1 vd + g2 vd^2)
with vd = VC1 - VC2, and a3 and a5 are quadratics in vd. The odd terms make f0 fall as the amplitude grows.
cf is the feed capacitance of the channel under the gate, a sixth of the gate's capacitance to first order, and
is linear in vd. The input resistor's conductance also follows the common mode of the inputs above vcm by the
slope kcm (a quadratic in vd), because the testbench and the application hold the inputs 50 mV above vcm.

The DAC, buffer and bias give vd = vd0 + vd_step * code, and vcm.

Fit
---

The bench fits the parameters in this order, every block with the corner's models, temperature and supply
from signoff's header.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - vd0, vd_step, vc2, vcm
     - bias, DAC and buffer together, operating point at eight codes, straight line through VC1 - VC2
   * - g0, g1, g2, a3, a5 of each MOS resistor
     - each MOS resistor cell, DC sweep of +-1 V differential at nine values of vd; G is the slope at zero,
       and the odd terms are fitted over the swing on top of it
   * - cf of each MOS resistor
     - the same cells, AC at 100 kHz, imaginary part of the current that arrives at the far side
   * - kcm
     - mrc_r5, DC sweep of its far side's common mode from -100 to +100 mV at each vd
   * - rz (first value), c_kit
     - the kit's rppd and MIM devices as drawn, AC at 100 kHz
   * - a0, fp1, tz, tp, cn
     - the OTA in the output integrator of the third resonator, loaded by its MOS resistors and wires, open
       loop at the code, from 1 Hz to 100 kHz
   * - vlim, n
     - the OTA at a gain of -1, driven past its output range up to its largest output
   * - c, rz
     - the drawn resonator (extracted) with exact damping to Q = 10 at the code. c and rz are set so that the
       model's own resonator, damped alike (module risbi_resonator), meets the bench's f0 and bandwidth

Every block bench takes pbias, vc2 and vcm from the bias, DAC and buffer together at the code, as in the
filter. The OTA and the resonator are fitted first at code 31 and then again at the code where the model
trims. c so holds the wiring and the MOS resistors' gate capacitance that the blocks' own runs leave out, and
rz the drawn integrators' losses. doc/failures.rst gives the faults that each of these steps removed.

Agreement with the transistors
------------------------------

Model bench at each corner (``make record-model``, doc/records/model_fit.csv), at commit 453df2f. The
transistor filter uses the extracted resonator with the other blocks as schematics, and the model is fitted
from the same netlists. Both are at the transistor filter's trimmed code, which the model's own trim also
picks at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f0, transistors / model (kHz)
     - f0 error
     - Bandwidth, transistors / model (kHz)
     - Gain at f0, transistors / model (dB)
   * - typical
     - 27
     - 100.56 / 100.63
     - +0.078%
     - 10.069 / 10.102
     - +0.095 / +0.181
   * - slow
     - 47
     - 100.43 / 100.51
     - +0.085%
     - 10.076 / 10.122
     - +0.574 / +0.599
   * - fast
     - 9
     - 99.164 / 99.235
     - +0.072%
     - 9.811 / 9.852
     - -0.591 / -0.410

Some fitted values, same runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA a0 (dB)
     - OTA GB (MHz)
     - c (pF)
     - c over the kit's MIM (fF)
     - rz (ohm)
     - rz over the kit's rppd (ohm)
     - OTA limit per side (V)
   * - typical
     - 87.7
     - 26.1
     - 49.66
     - 884
     - 89.4
     - -33.8
     - 0.723
   * - slow
     - 89.1
     - 20.7
     - 54.60
     - 967
     - 67.8
     - -66.6
     - 0.917
   * - fast
     - 84.1
     - 34.1
     - 44.73
     - 808
     - 139.7
     - +27.6
     - 0.694

The model's f0 sits 0.07 to 0.09% above the transistors' at every corner. Near the centre the output phase at
100 kHz moves by 0.023 deg per hertz of f0 (the sixth-order Butterworth bandpass has 63.7 us of group delay at
f0), so this offset alone puts the model's phase about 1.8 deg ahead of the transistors' at typical. The
30 mVpp tones of the THD bench at typical give 13.91 deg for the model and 10.89 deg for the transistors,
3.0 deg apart; the rest of the gap goes with the model's wider bandwidth and was not traced further.

Distortion and phase
--------------------

The THD bench (benches/thd.py) fits the model as the model bench does and takes the same trimmed code. It
sweeps the model's input from 30 mVpp to 4 Vpp at 100 kHz, and the tone from 90 to 110 kHz at 300 mVpp. It
then runs the transistor filter (extracted resonator) with tones of 30, 300 and 1000 mVpp from its settled
state, 60 periods to settle and 10 to measure, and the output noise by .noise at the same code. The figures
below come from ``make thd-sweep`` at commit 453df2f (doc/records/thd_summary.csv and thd_CORNER.csv).
Phases are those of the output tone against the input, and inputs are differential.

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
The model's gain at f0 hardly moves, because the patch changes the OTA's schematic but not the drawn
resonator, whose extracted netlist keeps its own OTAs. The calibration against that resonator's bandwidth
takes the OTA's changed phase into rz, which falls by 250 ohm.

What the model leaves out
-------------------------

The model has no noise, supply dependence or power-down. Temperature, supply and process enter only through
the fit at each corner, so it holds at the corner that it was fitted at. Only the input resistor follows the
common mode, and the OTA's common-mode loop is ideal.
