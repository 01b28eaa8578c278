Error budget
============

Each integrator of RISBI has f0 = 1/(2 pi R0 C), where R0 is a Czarnul MOS resistor whose conductance is
K'(W/L)(VC1 - VC2). The DAC makes VC1 - VC2 = I Ru (50 + code), with I from the constant-gm bias, which goes
as 1/(mu Cox Rb^2). Ru is rppd and Rb mostly rppd, so every conductance goes nearly as 1/Rb and f0 as 1/(Rb C)
(the small share of rsil in Rb is in "f0 over temperature with the trimmed code"). What is
left for the code to trim is the spread of Rb C and the part of the mobility that the bias does not cancel.
The gain and bandwidth depend on ratios (MOS resistor W/L, equal capacitors) and on how well the lead of Rz
cancels the OTAs' lag.

Unless a section names another run, every number below is a transistor simulation of the schematics of commit e0119cb, before the
repairs of the design review, run with the sign-off
command, either as `signoff sim signoff/risbi.toml BENCH --corner CORNER --at temp=T` (benches passives, mrc,
dac, ota and bias) or as part of the whole run `signoff run signoff/risbi.toml` (bench trim at every corner,
at 0 and 70 C and in five mismatch samples). The corners are the specification's: typical (tt, 3.3 V,
27 C), slow (ss, 3.0 V, 0 C, resistors and capacitors at wcs) and fast (ff, 3.6 V, 70 C, at bcs).

Passives
--------

The bench passives measures the bias resistor Rb (rppd 1 um by 292 um in series with rsil 0.5 um by 243 um),
the lead resistor Rz (rppd 9 um wide, 4 um long) and one integrating capacitor (36 cap_cmim units of 30 um),
each corner at its own temperature (`signoff sim signoff/risbi.toml passives --corner CORNER --samples 0`, at
the commit that put rsil into Rb).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rb (kohm)
     - Rz (ohm)
     - C (pF)
   * - typical, 27 C
     - 78.38
     - 123.2
     - 48.77
   * - slow (wcs), 0 C
     - 85.67
     - 134.4
     - 53.63
   * - fast (bcs), 70 C
     - 71.34
     - 112.2
     - 43.92

The drawn resonator builds each capacitor from the same 30 um units, the largest that the kit's MIM
generator draws.

From 0 to 70 C the rppd rises 1.2% and the capacitor 0.03%. In the kit's corners the resistors and the
capacitors move together, so Rb C, and with it the untrimmed f0, moves by 0.83 times at slow and 1.23 times
at fast.

MOS resistors
-------------

The bench mrc drives one R0 (mrc_r1) from a bias stack like the bias cell's, with VC1 - VC2 from an ideal
source, so it shows the resistor alone, without the tracking of the bias.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - R0 at 0.32 V (kohm)
     - R at 0.20 V / R0
     - R at 0.45 V / R0
     - Large signal (%)
     - Input common mode +50 mV (%)
   * - typical, 0 C
     - 65.42
     - 1.664
     - 0.691
     - -0.78
     - -4.0
   * - typical, 27 C
     - 73.43
     - 1.651
     - 0.696
     - -0.77
     - -3.3
   * - typical, 70 C
     - 88.22
     - 1.636
     - 0.701
     - -0.72
     - -2.4
   * - slow, 0 C
     - 69.87
     - 1.658
     - 0.693
     - -0.76
     - -3.7
   * - slow, 70 C
     - 94.05
     - 1.631
     - 0.703
     - -0.70
     - -2.2
   * - fast, 0 C
     - 61.04
     - 1.671
     - 0.688
     - -0.80
     - -4.4
   * - fast, 70 C
     - 82.42
     - 1.642
     - 0.699
     - -0.75
     - -2.7

At a fixed control voltage R0 rises 1.35 times from 0 to 70 C, because the mobility falls. This is the term
that the bias tracking must remove. Against the control voltage the conductance is not quite proportional:
at 0.20 V it is 3% below and at 0.45 V 2% above a straight line through 0.32 V, because the threshold
cancellation leaves the body effect. The code-to-f0 law therefore bends slightly upwards. The DAC steps
3.949 mV a code at typical, monotonic, from 0.197 V at code 0 to 0.446 V at code 63 (bench dac), so the step
in f0 falls from about 2.1% at code 0 to 0.9% at code 63, and the best code lands f0 within about 1%.

The large-signal column is the conductance at 240 mV differential (1.6 times the 150 mV input peak, the
largest state swing) against 10 mV. The common-mode column is the change of the input resistor's conductance
when its input sits 50 mV above the summing node's common mode. Each input pin drives a VC1 device and a VC2
device that lead to opposite summing nodes, so the pin sees the sum of their conductances, not G, and its
resistance per side is well below 5 R0. Section "Gain at f0" gives what both cost.

Channel RC
----------

The longest devices (20 R0, four 0.55 um by 7.8 um devices in series on one gate, 31.2 um in all) keep
w0 L^2/(mu Vov) far below 0.5. The bench mrc drives one 20 R0 in AC: at 100 kHz its admittance differs from
DC by 0.005 to 0.007% in magnitude and by -0.032 to -0.047 degrees in phase at the three corners. This is
below 0.001 dB in the passband and is left out of the sums below. The same bench gives 5, 10 and 20 R0 at
5.011, 10.022 and 19.964 times R0 at typical, and within 0.5% of their ratios at slow and fast.

OTA gain-bandwidth and Rz
-------------------------

The ota bench loads the OTA as the output integrator of the third resonator (Rz, C, three MOS resistor
channels on its summing node, 1 pF and wiring on its outputs) with the bias cell in place. It gives a loop crossover of 19.1 MHz at typical,
15.3 MHz at slow and 24.7 MHz at fast, with 80, 82 and 77 degrees of phase margin and a DC gain of 84, 85 and
82 dB. With the triode-sensed common-mode feedback (sign-off run of commit 3ee8871) the crossover is 18.7,
15.0 and 24.2 MHz, with 83, 85 and 82 degrees, and the DC gain is unchanged.
The excess phase of each integrator is about w0/wt, 0.3 degrees, and the lead of Rz C w0 cancels it. Since
wt goes as gm/Cc, which the constant-gm bias ties to 1/Rb, and Rz is rppd, the product Rz C wt depends only on
rppd and MIM ratios and on how the input pair's gm follows the NMOS gm of the bias core. Rz was set in the
whole filter at typical (doc/failures.rst has the sweep). The DC gain of 82 to 85 dB adds 2/A0 = 1.3e-4 to
each resonator's damping, below 0.01 dB.

Output noise
------------

The output noise from 95 to 105 kHz comes from three groups: the channel noise of the MOS resistors, the
OTAs' input-referred noise, and what is left (the rppd leads and Rb, the bias and the control lines). The
noise bench prints each group's share from the .noise summary at the trimmed code.

Scaling every capacitor by k and every MOS resistor's conductance by k leaves f0, Q and the wake-up envelope
as they were. A conductance G in front of an integrator of C gives an output density that goes as kT/G at a
fixed normalised frequency, so the resistors' share falls by the square root of k. The OTAs' share does not
move with k, since their noise gain is set by ratios of G to C. It falls only with their input-referred
noise, which the first stage sets: the input pair's channel noise, the NMOS loads' channel and flicker noise
referred through gm3/gm1, and the pair's flicker noise at 100 kHz.

The budget was written from the CI run of commit 623603a (resonators extracted) before the sizes changed.
In that run the bench counted only the resonators' own MOS resistors in its resistor group. The 42 uVrms
that belonged to no group are the seven MOS resistors between the resonators, whose series devices (XM1A
to XM4D) its pattern missed; the bench now counts them with the rest.

.. list-table::
   :header-rows: 1

   * - Group
     - Before (uVrms)
     - Lever
     - Target (uVrms)
     - After (uVrms)
   * - MOS resistors in the resonators
     - 148.3
     - k = 2.25
     - 99
     - 101.4
   * - MOS resistors between the resonators
     - 41.7
     - k = 2.25
     - 28
     - 28.5
   * - OTAs
     - 133.6
     - input-referred noise to 0.67
     - 90
     - 88.4
   * - rppd
     - 5.9
     - Rz falls with 1/k
     - 4
     - 4.0
   * - total
     - 204.0
     -
     - 137, at most 150
     - 137.5

The after column is bench noise at typical with the resonators extracted from the mirrored layout
(`make record-noise`, that is `signoff sim signoff/risbi.toml noise --corner tt_3v3_27 --samples 0`, commit
453df2f, code 27, doc/records/noise_tt_3v3_27.csv). The two resistor groups are split by instance from the
same .noise summary. The resistors land 2% over their target and the OTAs on theirs. Earlier runs of the same
bench gave 139.8 uVrms with Rz at 10.5 um (commit eac25b6) and, on the schematic with Rz at 9 um (working tree
of commit 0ce65f7, `--schematic`, code 26), 138.3 uVrms, with 105.9 and 88.8 uVrms for the resistors and the
OTAs. The supply current in the same run is 408.0 uA at typical.

k = 2.25 is 36 capacitor units of 30 um in place of 16, which fills a 12 by 12 common-centroid array. The
MOS resistors keep their lengths and become 2.25 times wider in conductance. The narrow-channel loss of each
width shrinks with it, so the widths were set on bench mrc to R0 = 32.66 kohm against 73.43 kohm before, and
5, 10 and 20 R0 at 4.996, 9.992 and 19.90 times R0. Rz becomes 123.2 ohm (rppd 9 by 4 um, bench passives at
typical), 16/36 of its value, so that Rz C and the lead stay as they were. The input resistor is
set in section "Gain at f0".

In the OTA the first stage carries 22 uA in place of 15 uA, and the input pair is three times wider
(120 um by 1 um a side), which takes it from gm/Id near 13 to near 17 and gm from about 110 to 184 uS. The
loads M3 and M4 are 6 um long in place of 4 um, so their gm stays near 51 uS at the larger current and
their flicker noise, referred through gm3/gm1, falls. The Miller capacitors grow from 20 to 27 um square with
the input pair's gm, which keeps the crossover near its old value (bench ota at typical: 17.0 MHz, 94.9 deg,
common-mode loop 52.2 deg). The OTAs' extra 7 uA each adds 42 uA to the supply.

Untrimmed f0 and the code range
-------------------------------

The trim bench gives f0 at codes 0, 31 and 63 and the best code, at every corner and at both ends of the
temperature range. f0 at code 31 is the untrimmed f0.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - f0 at code 31 (kHz)
     - f0 at code 0 (kHz)
     - f0 at code 63 (kHz)
     - VC1 at code 63 (V)
     - Best code
     - f0 at best code (kHz)
   * - typical, 0 C
     - 99.14
     - 59.37
     - 141.28
     - 2.30
     - 32
     - 100.45
   * - typical, 27 C
     - 100.52
     - 60.73
     - 141.96
     - 2.36
     - 31
     - 100.52
   * - typical, 70 C
     - 101.31
     - 62.03
     - 141.21
     - 2.48
     - 30
     - 100.05
   * - slow, 3.0 V, 0 C
     - 78.31
     - 46.91
     - 111.63
     - 2.36
     - 52
     - 100.11
   * - slow, 3.0 V, 70 C
     - 80.11
     - 49.00
     - 111.81
     - 2.51
     - 51
     - 100.01
   * - fast, 3.6 V, 0 C
     - 128.34
     - 76.83
     - 182.89
     - 2.25
     - 14
     - 99.85
   * - fast, 3.6 V, 70 C
     - 130.72
     - 80.08
     - 182.11
     - 2.45
     - 12
     - 99.71

The untrimmed f0 spreads from 78.3 to 130.7 kHz, that is 0.78 to 1.31 of its typical value, and the code
range reaches from 0.60 to 1.39 of f0 at code 31 or wider at every corner. At slow and 3.0 V the top code still gives
111.6 kHz at 0 C and 111.8 kHz at 70 C, with VC1 at 2.36 and 2.51 V, so 0.64 and 0.49 V below vdd and
inside the buffer's reach. VC2 is 1.98 and 2.00 V there. At fast the bottom code gives 76.8 and 80.1 kHz.
Most of the spread is Rb C (0.83 and 1.23 times). The tracking leaves f0 at a fixed code within 99.1 to
101.3 kHz from 0 to 70 C at typical, where the MOS resistors alone would move by 1.35 times, so a filter
trimmed once holds f0 within about 1% over temperature. Mismatch moves f0 at code 31 from 97.96 to
109.47 kHz in the five samples, which the trim takes out (best codes 24 to 33).

Gain at f0
----------

The gain at f0 after trim moves with the input's common mode and source as much as with the corner. The CI
run of 658dcf8 gives, with 1 pF on each output (rows gain, gain_low_cm, gain_low_cm_stiff, function and
function_low_cm_stiff, the tone on a 25 ns step):

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm + 50 mV, 1 kohm
     - vcm - 50 mV, 1 kohm
     - vcm - 50 mV, 1 ohm
     - Tone after wake-up, vcm + 50 mV, 1 kohm
     - Tone after wake-up, vcm - 50 mV, 1 ohm
   * - typical (code 26)
     - -0.32 dB
     - +0.16 dB
     - +0.32 dB
     - -0.31 dB
     - +0.33 dB
   * - slow (code 46)
     - +0.16 dB
     - +0.80 dB
     - +0.96 dB
     - +0.18 dB
     - +0.99 dB
   * - fast (code 10)
     - -0.95 dB
     - -0.71 dB
     - -0.54 dB
     - -0.99 dB
     - -0.58 dB

Three terms set the spread.

- The input cell's conductance falls as its input common mode rises above the summing node's, so the gain
  falls by 0.48, 0.64 and 0.24 dB from vcm - 50 mV to vcm + 50 mV at typical, slow and fast. The slope is
  steepest where the VC2 devices have the least overdrive (slow). No other resistor sees it, since their
  inputs are OTA outputs at vcm.
- Each pin sees the summed conductance of two devices of the input cell, so a 1 kohm source against 1 ohm
  costs 0.16, 0.16 and 0.17 dB.
- The trim puts the corners with wcs passives at high codes and those with bcs passives at low ones, and
  at a fixed corner the gain at f0 rises with the code: -0.55, +0.19 and +0.95 dB at codes 0, 31 and 63 at
  typical, 27 C (transistor columns of doc/records/model_points.csv, make record-model at 76e4dc7, with the
  input resistor then at 4.92 R0). A MOS resistor terminal draws the sum of both devices' conductance,
  3.5 times G at code 0 and 2.1 times at code 63 for mrc_r1 (doc/model.rst), so the OTAs carry relatively
  more load at low codes. The model, which carries that load, follows the transistor gain at those codes
  within 0.03 dB (row model_gain_span).

The residue of the Rz lead against the OTA lag comes on top, and the 300 mVpp tone differs from the gain at
f0 by its own amplitude dependence: 0.02 to 0.03 dB above it at slow and 0.04 dB below it at fast. The tone
is read on a 25 ns step, where halving the step moves it by 0.0002 dB; on 100 ns Gear's damping read it
0.014 to 0.018 dB low. The input resistor (mrc_r5, 2.22 um wide and 15.645 um long, 5.143 R0 at typical on
bench mrc) sets the gain of every case by the same amount, and it is set so that the two ends of the tone
balance: +0.989 dB at slow with the input at vcm - 50 mV from 1 ohm, and -0.988 dB at fast with vcm + 50 mV
through 1 kohm. The margins there are 0.011 and 0.012 dB. At the crossings of doc/crossings.rst the gain at
f0 runs from -0.95 dB (ff, 3.0 V, 70 C, vcm + 50 mV through 1 kohm) to +0.56 dB (ff transistors with wcs
passives, vcm - 50 mV from 1 ohm), and the tone from -0.985 dB (ff, 3.6 V, 70 C, pins at 3.3 V, vcm + 50 mV
through 1 kohm) to +0.530 dB (ff transistors with wcs passives, vcm - 50 mV from 1 ohm), by `signoff sim
benches/crossings.toml` with benches trim, lowcm, wake and lowtone on the circuit of 658dcf8.

Mismatch finds no room left at the ends. The five samples of the gain row at typical give -0.70 to -0.26 dB
(CI run of 658dcf8), about 0.1 dB under the nominal -0.32 dB on average. At slow and fast no row holds the
gain with mismatch; five samples of the tone on the 25 ns step with the sign-off's seeds, run by hand on the
circuit of 658dcf8 (`signoff sim` with a copy of the configuration that adds a row with samples), give -1.23 to
-0.98 dB at fast (vcm + 50 mV through 1 kohm; four of five under -1 dB) and +0.44 to +1.02 dB at slow (vcm -
50 mV from 1 ohm; one over +1 dB). signoff/pending lists this as gain-mismatch-corners.

A wider margin needs a smaller spread rather than another centre. Runs by hand of bench lowcm's AC decks on
edited copies of the netlists (commit c072712, not kept) found no lever that does it here. With the VC2
overdrive about 0.1 V higher (bias M14 10 um wide) the span at slow fell from 0.81 to 0.59 dB but the whole
span grew from 1.91 to 2.32 dB, since fast lost more. A lower overdrive narrows the span a little but takes
Vov2 at slow under the 0.25 V that the swing and the input range need. Rz as 35% rppd and 65% rhigh moved the
gain by -0.20 dB at slow and +0.16 dB at fast, mostly through rhigh's temperature coefficient, and would need
the resonator redrawn. Shorter input devices cut the common-mode slope at slow from 7.6% to 5.9% per 100 mV
with a fifth of the gate area, so about 2.3 times the mismatch.

f0 over temperature at a fixed code
-----------------------------------

The sign-off run of commit 3ee8871 gives f0 at code 31 at both ends of the temperature range at every corner
(bench trim, the range rows). For a part trimmed once that keeps its code, this is how far f0 moves afterwards.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at code 31, 0 C (kHz)
     - f0 at code 31, 70 C (kHz)
     - Change
   * - typical, 3.3 V
     - 98.46
     - 100.50
     - +2.1%
   * - slow, 3.0 V
     - 78.05
     - 79.90
     - +2.4%
   * - fast, 3.6 V
     - 127.05
     - 129.08
     - +1.6%

At 27 C and typical the same code gives 99.89 kHz. The best code moves by at most two steps over the range
(32 to 31 at typical, 52 to 51 at slow, 15 to 13 at fast). Scaling the best code's f0 by the code-31 ratio
above, which is an estimate and was not simulated, a part trimmed at 0 C at slow (99.74 kHz) would sit near
102.1 kHz at 70 C, just past the +/-2% of the f0 row. The specification holds the trimmed f0 at each corner
and does not ask for one trim across temperature, but a part trimmed cold at slow is the case to watch.

f0 over temperature with the trimmed code
-----------------------------------------

The bench held trims a part once, at 27 C, and keeps its code, at every corner. It
searches the code at 27 C whatever the corner's own temperature, then runs that code at 0 and 70 C, and the
rows held_low and held_high hold the least and largest of the three f0 within 98 to 102 kHz. The AC runs at 0
and 70 C start Newton from the state settled at 27 C. At typical a settling run at each temperature gave the
same f0 to within 1e-7 (99.0819 and 101.1516 kHz at 0 and 70 C, before the change below), at twice the CPU
time.

Since I goes as 1/(mu Cox Rb^2) and VC1 - VC2 as I Ru, f0 goes as Ru/(Rb^2 C). With Rb and Ru of the same
rppd that is 1/(Rb C), and the trimmed f0 still rose with temperature, from the mobility terms that the bias
does not cancel, more steeply cold than hot. Rb is now 292 um of rppd (1 um wide) in series with 243 um of
rsil (0.5 um wide, the kit's least), about 74.8 and 3.3 kohm at typical. The rsil's +3100 ppm/K against the
rppd's +170 ppm/K raises Rb's coefficient by about 125 ppm/K, and because Ru stays rppd, f0's coefficient
falls by twice that. The share of rsil puts the cold end at fast level with the hot end at slow, the two worst
cases. The string keeps its own rppd, so the code steps still track. Over the kit's corners rsil moves by 14%
and rppd by 10%, so Rb moves about 0.2% further at wcs and bcs than before, which the code range takes up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Rb all rppd: f0 at 0 / 27 / 70 C (kHz)
     - Code
     - Rb with rsil: f0 at 0 / 27 / 70 C (kHz)
   * - typical, 3.3 V
     - 27
     - 99.08 / 100.56 / 101.15
     - 26
     - 98.56 / 99.33 / 98.88
   * - slow, 3.0 V
     - 46
     - 99.33 / 100.39 / 100.35
     - 46
     - 99.88 / 100.21 / 99.10
   * - fast, 3.6 V
     - 10
     - 98.01 / 99.82 / 100.87
     - 10
     - 99.23 / 100.36 / 100.33

Relative to 27 C, f0 now stays within -1.12 to -0.03% over the range at the three corners, against -1.81 to
+1.06% before. At the codes above a code step is 1.0 to 1.7% of f0, and the trim residue adds up to half a
step, which is why the typical part sits 0.67% low at 27 C. In five mismatch samples at typical the trimmed codes are 24 to
29, and the least and largest f0 over the three temperatures are 98.61 and 100.56 kHz (sample 4 at 0 C and
sample 1 at 27 C).

The figures are transistor simulations of the schematics, with the resonator extracted (capacitance only),
run as `signoff sim signoff/risbi.toml held --corner CORNER --samples 0` at each corner, and without
`--samples 0` at typical for the samples. "Rb all rppd" is commit 7dc7b6a with the bench of cc81c1d, and
"Rb with rsil" is commit cc81c1d. The settling check at each temperature was run at typical only.

Mismatch of f0
--------------

Mismatch moves f0 at a fixed code, and the trim takes it out as long as the code range still reaches
100 kHz. In the first schematic five samples at typical gave f0 at code 31 from 97.96 to 109.47 kHz, about 5%
sigma, and five at slow, 3.0 V, 0 C gave f0 at code 63 of 108.0 to 122.4 kHz (sigma about 5.5 kHz).

Runs by hand of the bias, pdctl, DAC and buffer alone (the kit's mismatch libraries, 16 to 20 seeds at
typical, VC1 - VC2 at code 63, not kept) found the sources. VC1 - VC2 spread 3.6% sigma, of which the bias
cell gave 3.3% (its PMOS mirror M3 and M4 2.6%, its NMOS pair M1 and M2 2.0%, Rb 0.2%), the DAC's string
source 0.8% and the buffer's offset 0.55%. By hand analysis the constant-gm loop amplifies the mismatch of
its mirror and pair about twice. After those devices became 2 x 2 arrays the same runs gave 1.2 to 1.5% for
the bias cell, 0.2% for the DAC and 0.3% for the buffer. The whole chain gave 2.4% in 12 seeds, more than those
parts add up to; four of its 16 runs stopped in the simulator, so that figure is the least certain.

The sign-off run of commit 3ee8871 gives the whole filter. At typical, f0 at code 31 is 99.23 to 103.57 kHz
in five samples (about 1.9% sigma). At slow, 3.0 V, f0 at code 63 has a mean of 111.7 kHz and a sigma of
3.0 kHz (2.7%) in ten samples at 0 C, so the mean less three sigma is 102.6 kHz, and 105.8 kHz at 70 C. The
own row range_top_mismatch holds this figure at 102 kHz or more. Its margin is small (0.6 kHz). The MOS resistors'
own share of the remaining spread was not measured.

Redrawing the DAC as a hierarchy gave every device another mismatch draw, and the row fell to 101.2 kHz
(sigma 3.6 kHz). Across those samples f0 at code 63 followed VC1 - VC2, so the DAC's string units were made 5%
longer, which raises VC1 - VC2 at every code. The CI run of commit 623603a gives a mean of 118.1 kHz at slow,
0 C with a sigma of 3.7 kHz, so the mean less three sigma is 106.9 kHz, and 110.4 kHz at 70 C.

Phase against amplitude
-----------------------

The own stretch row phase_amplitude takes the output phase at 100 kHz for a 30 mVpp and a 300 mVpp
differential tone (bench phase: transistor tones at the code that the bench's own trim search finds, 45
periods to settle and 5 to measure) and holds their difference to 1 deg. On the circuit of commit 453df2f,
with the resonators extracted and the tones at 25 ns steps, it reads 10.87 deg at 30 mVpp and 5.92 deg at
300 mVpp at code 27 at typical, a change of -4.95 deg (`signoff sim signoff/risbi.toml phase --corner
tt_3v3_27 --samples 0`). With the tones at 50 ns steps, as the bench now runs them, the CI run of commit
0da623b gives -4.94, -6.08 and -3.83 deg at typical, slow and fast (codes 27, 47 and 9), and the CI run of
1e10653, with Rb's rsil part and the new code gates, -5.05, -6.06 and -3.71 deg. The row is missed and
stands in signoff/pending.

What the figure means
~~~~~~~~~~~~~~~~~~~~~

The third-order Butterworth lowpass prototype has a group delay of 2/wc at DC, so the sixth-order bandpass
of 10 kHz bandwidth has 2 x 2/(2 pi 10 kHz) = 63.7 us at f0, and its phase at 100 kHz moves
0.023 deg for every hertz that f0 moves. -4.95 deg is f0 about 215 Hz (0.21%) lower at 300 mVpp than at
30 mVpp, and the 1 deg limit is 43 Hz, 0.043% of f0. The phase at 30 mVpp itself (10.87 deg) is the trim's
residue: the code lands f0 within a step, and one step of about 1% is some 23 deg.

The MOS resistor alone
~~~~~~~~~~~~~~~~~~~~~~

A Czarnul cell cancels the even terms of its devices, and what the threshold cancellation leaves is an odd
term: the conductance falls as the voltage across the cell grows. Runs by hand of mrc_r1 alone (typical,
VC1 - VC2 held at the filter's 0.3185 V of code 27, the a-side input at vcm and at vcm + 50 mV, not kept)
gave the fall of the DC conductance from 10 mV to the differential voltage in the table, for three VC2 levels
of the bias cell.

.. list-table::
   :header-rows: 1

   * - VC2 (V)
     - At 240 mV, input at vcm
     - At 240 mV, input at vcm + 50 mV
     - At 300 mV, input at vcm
   * - 1.912 (M14 18 um, the design)
     - -0.738%
     - -0.779%
     - -1.13%
   * - 2.052 (M14 9 um)
     - -0.552%
     - -0.559%
     - -0.84%
   * - 2.211 (M14 5 um)
     - -0.422%
     - -0.420%
     - -0.64%

Bench mrc at typical with M14 at 5 um gave the same trend on its own row figures: VC2 2.2113 V, R0
30.29 kohm, large-signal change -0.419%, common-mode change -0.292%.

The levers that the analysis names act on this term as follows.

* VC2 overdrive: more overdrive makes the same VC1 - VC2 a smaller part of the gate drive, so the odd term
  falls (the table). It costs mobility, so the code range needs more VC1 - VC2 for the same f0.
* Body effect: sg13_hv_nmos has its body in the substrate in this kit, with no isolated well, so the body
  cannot follow the source. The body effect enters only through the devices' overdrive, and no layout or
  wiring change reaches it apart from VC2.
* The states' peak swing: the largest state swings about 1.6 times the input peak. Lower state levels would
  cut the term roughly as the square of the swing, but the same noise then needs larger conductances and
  capacitors, that is more area and more OTA current; the noise row leaves 10 uVrms and the area about 0.09 mm2.
  Not tried.
* The devices' length: runs by hand of mrc_r1 at typical (not kept) gave -0.706% at 240 mV with the lengths
  halved and -0.804% with them doubled, against -0.775% at the drawn lengths in the same runs. The
  length hardly moves the term.
* Lower W/L: the cell needs more VC1 - VC2 for the same conductance, which the code range pays for at its
  top, like the VC2 lever below.

The filter
~~~~~~~~~~

VC2 was the lever tried (doc/failures.rst, attempts 1 and 2), by the width of the bias cell's VC2 diode M14.
Every run is bench phase at typical with the resonators extracted, each at the code that its search found.

.. list-table::
   :header-rows: 1

   * - M14
     - VC2 (V)
     - Code
     - Phase at 30 mVpp (deg)
     - Change (deg)
   * - 5 um
     - 2.211
     - 24
     - -15.24
     - -6.17
   * - 9 um
     - about 2.05
     - 24
     - -10.22
     - -4.93
   * - 18 um (the design)
     - 1.912
     - 27
     - 10.87
     - -4.95
   * - 36 um, four fingers
     - below 1.91
     - 30
     - -11.79
     - -5.57

The change does not follow the cell's DC compression, which falls steadily as VC2 rises. With M14 at 5 um the
code range broke as well: at slow, 3.0 V, 70 C, code 63 gave 99.42 kHz against the 102 kHz of range_top
(bench trim at that corner), with VC1 at 2.78 V. That is 0.22 V below the supply, next to the 0.2 V that
VC1 at code 63 must keep there, so neither VC2 nor a lower W/L has room left at the top of the code range.

Two diagnostics on copies of the deck, neither a design change:

* 100 nF from vc1 and from vc2 to vss: -4.9496 deg against -4.9496 deg without them (M14 18 um), and
  -6.1748 against -6.1750 deg (M14 5 um). The control lines carry no part of it.
* Linear resistors in place of every MOS resistor, each of the four devices of a cell replaced by its
  small-signal conductance at code 27 (run by hand on the schematic at typical, f0 101.25 kHz, not kept):
  -0.38 deg, against -4.84 deg with the MOS resistors in the same run by hand at code 26. The OTAs and the
  rest give about 0.4 deg; the MOS resistors give the rest.

Three more runs by hand on the schematic at typical, all at code 27 and with the same linear stand-ins
(commit f9f04e2, 45 periods to settle and 5 to measure at 25 ns steps, not kept), split the MOS
resistors by place:

.. list-table::
   :header-rows: 1

   * - MOS resistors kept
     - Phase at 30 mVpp (deg)
     - Change (deg)
   * - all
     - 27.16
     - -5.17
   * - the resonators' own mrc_r1 only; input, damping and coupling resistors linear
     - 27.12
     - -5.44
   * - input, damping and coupling resistors only; the resonators' mrc_r1 linear
     - 27.22
     - -0.31

The integrators' own resistors, the six mrc_r1 cells between each OTA's outputs and the next OTA's summing
nodes, carry the whole change; the damping and coupling resistors take 0.27 deg off it. So a lever has to act
on mrc_r1, and the common mode of the summing nodes through the damping and coupling resistors is ruled out.
The same runs also show that the change depends on where the trim lands: -4.84 deg at code 26 against
-5.17 deg at code 27 on the same schematic, so the M14 runs above, each at its own code, differ by some tenths of a degree for
that reason alone.

What is not traced: why the filter's change does not fall with mrc_r1's DC compression as VC2 rises. The
cell's conductance against a 100 kHz signal at the integrators' own common modes, rather than at DC, has not
been measured. Until a lever is found, the row stays missed.
