Design failures
===============

Each failure met while designing RISBI, with its cause and the fix.

MOS resistor ratios off by up to 13%
------------------------------------

The first MOS resistors took W/L in exact ratios of R0 (W = 1 um for 5 R0 and 10 R0, 0.5 um for 20 R0). With
ideal amplifiers the filter's bandwidth came out at 8.8 kHz instead of 10 kHz, and f0 1.6% low. The narrow
devices lose about 43 nm of effective width, so 10 R0 measured 10.8 R0 and 20 R0 measured 22.7 R0. The widths
were raised to 1.085, 1.095 and 0.57 um and the length of R0 cut to 6.15 um, which puts every ratio within 0.7%
and the bandwidth at 9.96 kHz (plain ngspice run of the filter with the MOS resistors and ideal amplifiers, at
typical). Once the long devices became stacks of 7.8 um devices (the model ends at 10 um), the widths were
refitted to 1.065, 1.065 and 0.55 um, which keeps 5, 10 and 20 R0 within 0.5% at every corner (bench mrc).

Gain at f0 1 dB low with Rz from the formula
--------------------------------------------

Rz was first sized from Rz C = (1 + Cn/C)/wt with the OTA's loop crossover, about 410 ohm (rppd 4 um by
6 um). The whole filter then gave -0.99 dB at f0 at typical, against -0.42 dB with ideal amplifiers. The
crossover that the ota bench measures already contains the lead of Rz and the OTA's second pole, so the
formula over-corrects. Rz was set in the whole filter instead (4 um by 4 um, 277 ohm), which gives
-0.37 dB. The sweep was a run by hand with VC1 from an ideal source and was not kept: 212, 277, 309 and
504 ohm gave -0.08, -0.38, -0.53 and -1.44 dB.

AC runs held in reset
---------------------

In three of five mismatch samples at typical the trim bench failed, because the response at one code was
flat at -151 dB. Newton had found no operating point for the whole filter, and ngspice fell back to a 10 us
transient, which ends before pdctl releases the reset, so the capacitors were still shorted. Every AC and
noise run now starts Newton from the state at the end of a 150 us transient from enable, with a 1 Tohm shunt
at every node. A run that still needs ngspice's fallback is refused, and a low rstb at the operating point
stops the bench. A first try with a 10 Gohm shunt moved f0 by 1.3%, because the shunts at the DAC string's
113 nodes draw a measurable part of its 4 uA.

f0 drifting 12% from 0 to 70 C at a fixed code
----------------------------------------------

With the constant-gm core at W/L = 4/5 and 16/5, code 31 gave 105.2 kHz at 0 C and 92.6 kHz at 70 C at
typical (trim bench in the whole sign-off run). The core sat near moderate inversion, with overdrives of
0.39 and 0.19 V, and its current rose only 1.18 times over the range while the MOS resistors' mobility fell
1.35 times (bench mrc). The core now runs at W/L = 0.5/5 and 2/5 with Rb = 305 um of rppd, at overdrives of
1.04 and 0.55 V, so its current goes as 1/mu (1.36 times over the range). Code 31 now gives 99.1, 100.5 and
101.3 kHz at 0, 27 and 70 C. The overdrives and current ratios come from runs of the bias cell alone at
typical, by hand, which were not kept.

Trimmed f0 falling 1.8% from 27 to 0 C
---------------------------------------

With Rb all rppd, a part trimmed at 27 C and held at its code gave 98.01, 99.82 and 100.87 kHz at 0, 27 and 70
C at fast, 3.6 V, and 99.08, 100.56 and 101.15 kHz at typical (bench held at commit 7dc7b6a, the bench itself
as committed in cc81c1d). The fast part sat 10 Hz above the 98 kHz limit, and a part with half a code step of
trim residue the other way would have fallen below it. The mobility terms that the bias does not cancel make
the trimmed f0 rise with temperature, by about 300 ppm/K at typical, 150 at slow and 410 at fast.

Rb became rppd in series with rsil, whose +3100 ppm/K raises Rb's coefficient. The first share, 5.8% of Rb in
rsil (287 um of rppd and 331 um of rsil, 0.5 um wide), moved f0's coefficient by about 345 ppm/K and left
99.09, 99.60 and 98.75 kHz at typical, past the point where the cold and hot ends balance. f0 goes as Ru/(Rb^2
C), and the string's Ru keeps its rppd, so a change of Rb's coefficient moves f0's twice over, where the first
estimate had taken 1.5 times. The share is now 4.2% (292 um of rppd and 243 um of rsil), which moves f0's
coefficient by about 250 ppm/K and puts the worst cold end (fast) level with the worst hot end (slow), both
about 1.1% under the 27 C value.

Operating point failing at slow with en low
-------------------------------------------

The wake bench at slow stopped before its transient, because Newton found no operating point for the filter
with en low and ngspice's transient fallback hit "timestep too small". With everything off, most nodes are
held only by leakage. The 1 Tohm shunt of the AC runs is now in the wake transient too, and the operating
point then converges at every corner and in five mismatch samples at slow. Each node's shunt draws at most 3.6 V / 1 Tohm, a few nanoamperes
in all against a supply current of 300 to 560 uA. The standby bench, which measures nanoamperes, has no shunt.

Common-mode sensing saturated, then offset by mismatch
------------------------------------------------------

The OTA's common-mode feedback sensed the outputs with a PMOS differential-difference pair (M11 to M14) that
sat in saturation (VSD - VDSAT of +0.04 to +0.13 V over the corners), so the output common mode moved by 150 to
250 mV between zero and 0.5 V of swing per side. The first fix put the pair in triode (bulk on its own tail
node, weaker diodes under ds and dr), which held every row at the three corners. Ten mismatch samples at
typical then gave an output common-mode offset of -398 to +124 mV, against -21 to +26 mV before. A triode
device's current changes by about 1/Vov_eff per volt at its gate, so the loop's transconductance fell about
30 times and the mirror errors after it (M5 against M10, M3 and M4 against M16) became offset. The cell now
loads the triode pairs with PMOS cascodes into a current mirror, so the error amplifier has a high-gain node
(ncm) of its own and the first-stage mirror errors are divided by its gain. The offset is -12.6 to +17.5 mV
in ten samples (ota bench, `--samples 10`, typical), and the sense devices keep at least 0.09 V of triode
margin at every corner and crossing.

The first cut of the cascodes (2.4 um by 10 um, bulk on the tail node) ran at 0.6 to 0.7 V of overdrive, so
the tail node rose 0.19 V from 0 to 70 C and the tail source kept only 0.06 V of VDS - VDSAT at 3.0 V and
70 C. With their bulk on vdd and W of 12 um the body effect carries the VGS, and the tail keeps at least
0.25 V. The new high-gain node first gave 36 degrees of common-mode phase margin with 104 kohm and 5 pF,
and a three-high mirror stack. A two-high stack and 57 kohm with 16 pF (rppd and cap_cmim) give 49 to
59 degrees at every corner and crossing. These were runs of the ota bench by hand and were not kept.

Block benches stopping on the operating point or the en edge
------------------------------------------------------------

After the bias core became 2 x 2 arrays and the DAC's code lines were gated, the bias bench stopped at 0 C
(no operating point, even by ngspice's transient fallback) and at 70 C ("timestep too small" on pdctl's
Schmitt trigger at the en edge), the dac bench stopped on a code edge, and the ota bench at slow fell back
to a transient operating point that left some of its six bias cores off (an output common mode 550 mV
under vcm). With en low most nodes are held only by leakage. The bias, dac and ota benches now carry the
1 Tohm shunt of the whole-filter runs, every run uses trtol=1 (the timestep control then takes smaller
steps through the regenerative edges), and the dac bench loads its pins with the top level's wire
estimates. Runs by hand showed each of these alone clearing one failure, and none clearing all.

Start-up device overstressed in power-down
------------------------------------------

To bring the 100 um start-up PMOS into the model's range it first became ten 10 um devices in series with
the enable switch below them, so that the stack's inner nodes rest at vdd when off. With vc2 at vss every
one of the ten then held the whole supply from gate to source (bench stress). It is now one 0.3 um by
10 um device, still below its switch. It passes a few hundred nanoamperes once vc2 is up, which the
active current does not notice, and only it and the switch see the supply when off.

Whole-filter runs stopping at the en edge
-----------------------------------------

With the gated DAC, two whole sign-off runs on a clean clone each lost one to five of their 43 whole-filter
bench runs: a settling or wake transient stopped with "timestep too small" about 50 ns into the en edge,
always naming the code0 pin, or an AC run at a code far from the settling run's found no operating point. Which
runs stopped moved with every small change, and no single option held all of them. The pad capacitance on the
pins cleared the slow cases and caused one at typical, trtol=1 cleared the bias bench at 70 C and stopped a
settling run that passed without it. A run by hand with the DAC's code gates rebuilt on a switched rail, so that
no node floats between two off PMOS, cleared two of three stopped decks and not the third, so the floating
nodes are not the whole cause. The runner now repeats a stopped run with trap integration, then reltol=1e-3,
then gmin=1e-12 with trtol=7, then trap with reltol=1e-3, and an AC run with no operating point settles the
filter again at its own code (risbi/spice.py, risbi/testbench.py). The cause itself is not found.

With the drawn resonator the sign-off run of commit d6d0388 lost the wake transient of mismatch sample 1 at
typical. It stopped 49 ns into the en edge under gear and again under each of the four option sets, which had
been chosen before. Run by hand from the same deck and seed, it also stopped with trap alone, and passed with
any of these: the code pins fed through 10 ohm instead of 10 kohm, no pad capacitance on them, a 1 us en edge,
a 37 fF capacitor on the Schmitt trigger's node or on the delay output of pdctl, the edge moved by 0.1 ns, or a largest time step of
50 or 70 ns instead of 100 ns. At the stop every node of the filter was at a plausible level, the code0 pin sat
at 0 V, and pdctl's Schmitt trigger was switching. The saved internal nodes of the kit's OSDI MOS models carry
values that can't be their voltages, so ngspice's "trouble with node code0" most likely names the wrong node. A
stopped run is now first repeated with gear and 70% of its largest time step, which moves only the time grid,
and then with the four option sets.

Capacitor tracks coupling the two integrators
---------------------------------------------

The first drawing of the capacitor array ran its metal4 tracks in the order zxp zxn zyp zyn xn xp yn yp.
Extraction then gave about 250 fF from xn to zyn and from zxn to zyp, that is from one integrator's output
or top plate to the other integrator's capacitor, and 28 fF from xp to the ysumn bus line. Against the 73 kohm
of R0 at 100 kHz these act as a capacitive part of the coupling resistors, and the resonator's own row read
-0.12, -0.08 and -0.19 deg of excess phase at typical, slow and fast (peak gain -0.23 to -0.51 dB at Q = 10),
against +0.013, +0.047 and -0.034 deg on the schematic. The tracks now run xp zxn zxp xn yn zyp zyn yp, so
each capacitor's two nets are neighbours and the coupling adds to that capacitor, and vss and vdd bus lines
separate the summing lines from the output trunks. The couplings across integrators fell to 3.8 fF at most,
and the excess phase to +0.010, +0.046 and -0.040 deg (bench resonator on the extracted netlist).

Capacitors larger than the MIM generator draws
----------------------------------------------

The schematic had one 121.1 um square MIM per integrating capacitor and a 103 um square C3 in each OTA. The
kit's cap_cmim generator stops at 30 um a side, and one MIM may not exceed 5,625 um2 (MIM.g). Every large
capacitor is now an array of 30 um units in the schematic too (xschem instance arrays C1[15:0] and C3[11:0]),
so that each unit keeps its own mismatch draw and LVS compares device for device. Sixteen units give
21.68 pF against 22.02 pF (bench passives at typical), so f0 at a fixed code rises by about 1.6%, which the
trim takes out, and twelve units make C3 2% larger.

Drawing rules met on the way
----------------------------

Each of these was found by signoff's drc on the drawn cell and fixed in layout/resonator.tcl: a minimum-width
(0.3 um) tap ring runs out of ThickGateOx width where it passes far from a device (TGO.f), so the rings are
0.6 um wide; the reset inverter's NMOS was more than 20 um from any substrate tap (LU.b) and got a ring of
its own; the gate contacts of the 0.5 and 0.6 um devices are under the minimum metal2 area (M2.d) and get
metal2 patches away from the channel; on the 0.5 um wide NMOS a metal2 via pad on a source/drain strip came
0.16 um from the gate contact (M2.b), so the narrow devices take bare via2 cuts on widened strips. The kit
generator's option to join the gate fingers puts its bar 0.15 um from the strips on metal2, so the OTA joins
its fingers on its metal4 tracks.

Power-down operating point of the drawn resonator
-------------------------------------------------

With the extracted resonator in place the standby bench found no operating point at typical, even by
ngspice's transient fallback. The 1 Tohm shunt of the other benches finds it but draws about 3.5 nA of the
supply, against 0.08 nA measured without it. The standby deck now has a 1 Pohm shunt, which finds the
operating point and adds a few femtoamperes per node (0.069 nA at typical, by hand from the bench's deck).

Model f0 2% under the transistors
---------------------------------

The first model came out 2.0% under the transistor filter at typical (98.17 against 100.17 kHz at code 31,
model bench). Two faults in the fit added up. The integrating capacitance was taken as G / (2 pi f0) from the
resonator bench, whose f0 already holds the OTA's finite gain and the summing node's capacitance, and the model
then added both again. And the OTA and resonator benches took pbias, vc2 and vcm from the bias cell alone,
which without the DAC's load gives vc2 = 1.813 V and vcm = 0.755 V, against 1.912 V and 0.792 V in the filter.
The capacitance is now set where the model's own resonator, damped as on the bench, meets the bench's f0, and
every block bench of the fit takes its control voltages from the bias, DAC and buffer together at the code.
The error is +0.06% at typical since.

Model gain 0.3 dB off the transistors
-------------------------------------

With f0 right the model's gain at f0 was -0.02 dB against -0.32 dB from the transistors at typical. The
testbench holds the inputs 50 mV above vcm, and the input MOS resistor's conductance falls by 0.58% per 10 mV
of its far side's common mode (a run of the transistor filter with the inputs at vcm gave -0.05 dB). The model
now takes that slope from a sweep of mrc_r5, as a quadratic in VC1 - VC2, and its harness holds the inputs where
the testbench does. That closed typical to 0.04 dB but left fast 0.36 dB short of the transistors (-0.23 against
-0.59 dB at code 13) and slow 0.22 dB over. The drawn resonator on its bench, at the code where the filter trims,
came out 1.7% wider than Q = 10 at fast, while the model's resonator was 0.1% wider. The OTA and resonator are
now fitted again at the model's trimmed code, and the lead resistance in series with C is set together with C,
so that the model's resonator meets both the f0 and the bandwidth of the bench (63 ohm over the kit's rppd at
fast). The gain at f0 is within 0.08 dB of the transistors at every corner since (model bench).

Model gain off at codes 0 and 63
--------------------------------

The lead resistance set against the resonator's bandwidth at the trimmed code hid what the model lacked. At
typical the model's gain at f0 was 0.37 dB high at code 0 and 0.38 dB low at code 63, and a Miller capacitor
fault in the OTA moved that resistance from 277 to 27 ohm without failing a row. With rz at the kit's rppd and
the OTA fitted over 60 to 150 kHz the model's gain at code 63 came out 1.1 to 1.2 dB under the transistors (run
of the model bench by hand at typical, not kept). The OTA's gain seen inside the drawn resonator was 185 at
100 kHz against 260 open loop, because its output impedance (4.2 kohm at -28 deg) drives the 32 kohm of the
integrating capacitor, and the model's output was ideal. The OTA bench now runs twice, with a voltage and then
a current injected at the output, and solves for the gain and the output impedance, which the model carries as
rout in series with rdc and cout. Every MOS resistor's current is now drawn from the output that drives it. The
gain error at typical is then within 0.62 dB over codes 0, 31 and 63 and 0, 27 and 70 C (doc/model.rst),
which is still over the 0.2 dB of row model_gain_span.

Model gain off at codes 0 and 63, second attempt: MOS resistor terminals
------------------------------------------------------------------------

We compared one integrator, the second of the drawn resonator on the model bench's resonator run, with the
same integrator in the model at codes 0, 31 and 63 at typical and 27 C (runs by hand of that bench's deck at
commit 4175c8d). Damped to Q = 10, the drawn resonator's bandwidth was 6.459, 10.311 and 13.967 kHz and the
model's 1.74% narrower, 0.56% wider and 2.64% wider, so the model's excess phase rose with frequency only half
as fast. The in-circuit gain of the OTA, output over summing node, was 301 at -83.3 deg at code 0 (64 kHz)
against 357 at -89.6 deg in the model, and the schematic resonator gave the same as the drawn one. With the
output current taken from the run, the fitted gain and output impedance predicted 19% more gain than the OTA
gave, so the load was wrong and not the OTA.

Each terminal of a MOS resistor drives a VC1 device and a VC2 device that lead to opposite sides of the far
pair. Only the difference of their conductances arrives, but the terminal draws the sum. For mrc_r1 the sum was
70.7, 83.9 and 97.7 uS at codes 0, 31 and 63 against a G of 20.0, 33.2 and 47.0 uS, so the OTA's load was 3.5
times what the model drew at code 0 and 2.1 times at code 63. The model now puts the rest (gt, 51 uS for
mrc_r1 at every code) and the terminal's gate and junction capacitance (ct, about 90 fF) at every terminal of
every MOS resistor, fitted from the resistor cells at 100 kHz. The resonators' bandwidth errors became +0.25%,
+0.49% and +0.81%. In the filter the worst gain errors became -0.154, -0.135 and -0.178 dB at typical, slow
and fast, all at code 63 (``signoff sim signoff/risbi.toml model --corner CORNER --samples 0`` at commit
fcd854f). The row was met, but the error still grew in proportion to f0 (-0.064, -0.103 and -0.152 dB at 64,
106 and 150 kHz at typical, 27 C).

Model gain off at codes 0 and 63, third attempt: layout capacitance
-------------------------------------------------------------------

The excess phase of the second integrator at f0 was +0.023, -0.077 and -0.187 deg in the drawn resonator,
+0.030, -0.066 and -0.168 deg in the schematic resonator and +0.033, -0.061 and -0.162 deg in the model of
fcd854f, so what remained came from the layout. The schematic resonator with every capacitor of the drawn one
added gave +0.021, -0.082 and -0.194 deg. At code 31 the OTA's own wiring alone moved it to -0.076 deg and the
resonator's wiring outside the OTA alone to -0.071 deg. The first lowers the OTA's gain in the band by about
1.5% and adds 0.5 deg of lag, and the second is 1.8 pF at each output and 2.0 pF at each lead node, which the
model left out.

Both now come from the drawn resonator's netlist, read rather than fitted. The OTA is fitted as its schematic
with the wiring capacitance of the drawn resonator's first OTA added, and the model carries the capacitance at
each lead node (cz), output (co) and summing node (in cn). No bandwidth or gain is calibrated, so a change in
the OTA's schematic still reaches the model. The worst gain errors are now +0.029, +0.029 and +0.030 dB at
typical, slow and fast, all at code 63 and 0 C, and the bandwidth errors are within 0.13%
(``signoff sim signoff/risbi.toml model --corner CORNER --samples 0`` at commit 4732c43, doc/model.rst).

MOS resistor conductance 1.7% off its slope
-------------------------------------------

The MOS resistors' conductance was first the linear term of a least-squares fit of u, u^3 and u^5 to the
current over +-1 V. Against the real part of the admittance at 100 kHz with a small signal it read up to 1.7%
off (mrc_r1), because the free linear term takes up part of the cubic's share. The conductance is now the
slope at zero of the same sweep, and the odd terms are fitted on top of it. The two agree within 0.03% since.

OTA output limit fitted past the fall-back
------------------------------------------

The first fit of the OTA's output limit gave a knee sharpness of 2, the lowest of its grid, and a limit of
0.62 V per side. Past about 1.8 V of drive the OTA's input pair leaves its range and the output falls back
towards zero, which no limiter describes, and the fit took that part of the sweep in. The fit now ends at the
largest output, which gives 0.72 V and a knee as sharp as the grid allows.

Power-down operating point at slow transistors with bcs passives
----------------------------------------------------------------

At ss transistors with bcs passives, 3.0 V and 0 C the standby bench found no operating point, also with its
1 Pohm shunt. Dynamic and true gmin stepping, source stepping and ngspice's transient operating point all
failed, and the transient fallback ended with every node at NaN. Runs by hand of the bench's deck at that
corner, cut down to parts of the filter, showed that the control blocks alone converge, as do the control
blocks with any one resonator, while any two resonators fail, with the schematic resonator as with the drawn
one. With en low each OTA holds two clusters of nodes (t1 with o1p, o1n and the lead nodes, and tc with the
sense and cascode nodes) that only off transistors and the shunt connect to anything. At this corner their
leakage is under a femtoampere, so their rows of the Jacobian hold little more than the shunt's 1e-15 S,
which most likely is why Newton loses them. With a 1 Tohm shunt the same deck converges on dynamic gmin
stepping, but the supply current then reads 3.6 nA. These ngspice
settings did not help: gmin=1e-12, pivtol=1e-21, the KLU solver (it reports the summing node sum2n and the
internal node of an Rz resistor as singular) and nodesets of every control net at its power-down level.
With the supply at zero, Newton still needed ngspice's transient operating point.

No node is truly undefined in the circuit, since the clusters settle through leakage on silicon and
nothing draws current through them, so the deck was changed instead. The bench now ramps the supply and
the code pins from zero in 10 us and starts the transient from zero on every node (uic), that is from an
unpowered chip. No operating point is needed, and the corner now gives 0.029 nA. At typical the bench reads
0.0688 nA, as the old deck did (0.069 nA, in the note above). At fast, 3.6 V, 70 C it reads 2.029 nA against 2.014 nA from the
old deck (run by hand from the sign-off deck of that corner). The difference is in the first window, which
now sits 90 us after power-up instead of at the operating point, and the current after the burst is
2.014 nA in both. Held low for 1 ms, the current falls to 2.008 nA.

Code 63 under 102 kHz in slow mismatch after the DAC was redrawn
----------------------------------------------------------------

Drawing the DAC as a hierarchy changed the order of its devices in the netlist, so the fixed seeds gave every
device another mismatch draw. The row range_top_mismatch then read 101.17 kHz at slow, 0 C (mean 111.9 kHz,
sigma 3.6 kHz in ten samples), against 103.3 kHz before, and failed. Across the samples f0 at code 63 follows
VC1 - VC2 (0.353 to 0.389 V), so the row had lived on the draw rather than on margin. Every string resistor of
the DAC is now 3.75 um long instead of 3.55 um, which raises VC1 - VC2 at every code by about 5%. The trimmed
codes move down by about five steps and the step stays the same share of f0.

Noise bench missing the resistors between the resonators
--------------------------------------------------------

The noise bench printed 148.3 uVrms for the MOS resistors and 133.6 uVrms for the OTAs at typical, which left
42 uVrms of the 204.0 uVrms total in no group. Summing the .noise summary by instance showed that the 42 uVrms
were the seven MOS resistors between the resonators (xr12 and xr32 19.2 uVrms each, xrin 16.1, xrd3 and xr23
15.2, xrd1 and xr21 11.8). The group's pattern took only device names of one digit (XM1 to XM4), so it missed
the series devices XM1A to XM4D of mrc_r5, mrc_r10 and mrc_r20. The pattern now takes the letter, and a test
holds a series device in the group. The remainder after the three groups is under 2 uVrms since.

OTA load in triode at the larger first-stage current
----------------------------------------------------

With the first stage at 22 uA the loads M3 and M4 were first lengthened from 4 to 8 um, to cut their gm and
their flicker noise. Their overdrive then reached about 0.5 V while their drain sits at the second stage's
VGS (0.69 V), so they left saturation and the OTA settled with both outputs at vss in a plain operating
point run of one OTA at typical. At 6 um the saturation voltage is 0.35 V against 0.69 V across the device,
and the loads' noise referred to the input still falls, because the input pair's gm rises more than theirs.

OTA bench settling with both outputs at vss
-------------------------------------------

The ota bench's swing copies close the OTA at gain -1 with plain resistors. When those resistors were scaled
to the new R0 (32.1 kohm) the bench's operating point failed by Newton, and ngspice's transient fallback left
every OTA in the deck with both outputs near vss, the first-stage outputs at vdd and the common-mode loop
open. In that state the sense pair pulls tc down to about 1 V, so the cascode M15, whose gate sits at vcm,
turns off and ncm cannot rise. The state is a second equilibrium of the common-mode loop, not a deck error.
The swing copies only set the gain, so they are back at 72.3 kohm, where Newton finds the working point at
every corner. The filter itself leaves power-down with its outputs held at vss, so the same state is the one to
watch at the enable edge. Rows wakeup and function (every corner and the samples) and ramp_cm (a supply ramp
with en high) start the OTAs from that state and pass.

Gain at f0 spreading wider with the low-noise input pair
--------------------------------------------------------

With Rz scaled to 16/36 of its value along with C (123.2 ohm) the trim bench on the schematic gave the gain at
f0 as +0.33, -0.13 and -0.78 dB at slow, typical and fast, against -0.10, -0.32 and -0.57 dB before. The
input pair now runs near weak inversion, where its gm follows the bias current rather than the bias's own
NMOS gm, so the OTA's crossover moves more with mobility than Rz does. The ota bench gives 13.2 MHz at slow and
23.0 MHz at fast (1.74 to 1), against 15.0 and 24.2 MHz before (1.61 to 1).

A wider Rz (10.5 um, 105.6 ohm) took about 0.15 dB of lead away at every corner and centred the filter's gain
(+0.67 and -0.57 dB at slow and fast with the resonator extracted), but the drawn resonator's own row then read
+0.159 deg of excess phase at slow, over its 0.15 deg limit. The resonator row wants Rz near 9 um, where it
reads +0.124 and -0.029 deg at slow and fast, so Rz went back to 9 um. The filter's gain is centred instead by
the input resistor, which sets the passband gain and nothing else: mrc_r5 is 2.31 um wide in place of
2.275 um (4.92 R0), which raises the gain at f0 by about 0.14 dB at every corner.

Output phase against amplitude, attempt 1: VC2 raised by 0.3 V
--------------------------------------------------------------

The phase_amplitude row (at most 1 deg from 30 to 300 mVpp) reads -4.95 deg at typical on the circuit of
commit 453df2f (bench phase, `signoff sim signoff/risbi.toml phase --corner tt_3v3_27 --samples 0`, resonators
extracted, code 27). The MOS resistor bench showed the cell's conductance falling 0.78% from 10 to 240 mV
across it, and VC2 held higher in the bias cell as the best lever: with VC2 at 2.21 V in place of 1.91 V the
fall is 0.42% (bench mrc at typical). The bias cell's VC2 diode M14 went from 18 um to 5 um wide for that.
In the filter the change grew instead, to -6.17 deg at typical (same bench, code 24), and the code range
broke: at slow, 3.0 V, 70 C, code 63 reached 99.4 kHz against the 102 kHz of range_top (bench trim at that
corner), with VC1 at 2.78 V, 0.22 V below the supply. The higher gate voltages lower the mobility, so the
same VC1 - VC2 gives less conductance, and VC1 has no room to rise further. M14 is back at 18 um.

Output phase against amplitude, attempt 2: VC2 raised by 0.14 V
---------------------------------------------------------------

With M14 at 9 um (VC2 2.05 V at typical) the row read -4.93 deg (bench phase at typical, code 24), no better
than -4.95 deg at 18 um. With M14 at 36 um in four fingers (VC2 lower) it read -5.57 deg (code 30). Over the
four widths the change does not follow the cell's DC compression, which falls steadily as VC2 rises (0.74,
0.55 and 0.42% at 240 mV for VC2 at 1.91, 2.05 and 2.21 V, runs by hand of mrc_r1 alone at the filter's
VC1 - VC2 at code 27, not kept). M14 stays at 18 um.

Output phase against amplitude, attempt 3: vc1 and vc2 held stiff
-----------------------------------------------------------------

If the signal's second harmonic rode on vc1 and vc2 through the MOS resistors' gate capacitance, mixing would
give an odd term that no DC sweep shows. A deck copy of the filter with 100 nF from vc1 and from vc2 to vss
(not a design change) gave -4.9496 deg against -4.9496 deg without them at 18 um, and -6.1748 deg against
-6.1750 deg at 5 um (bench phase at typical). The control lines play no part. The same bench with linear
resistors in place of every MOS resistor, each of the four devices of a cell replaced by its small-signal
conductance at code 27 (a run by hand on the schematic at typical, not kept), gave -0.38 deg against -4.84 deg
with the MOS resistors in the same run by hand. So the MOS resistors set the change; the DC
compression that bench mrc measures does not account for it alone (attempt 2). The row stays missed and stands in
signoff/pending with -4.95 deg; doc/error_budget.rst, section "Phase against amplitude", gives what was found.

CI over its 20 minutes
----------------------

With the phase bench, the rejection bench and the layout fault that guards it, `.ci/run` on a clean clone of
commit f88be87 took 23 min 46 s on 8 cores with the machine to itself, against the 20 minutes that CI may
take. Its spec check took 1191 s and was bound by CPU: its ngspice runs took 145 CPU-minutes of analysis, the
phase bench 40 of them, and the planted faults ran 178 s after it. Two causes: the phase bench's two tones ran
at 25 ns steps, and every bench's search for the trimmed code took six or seven AC runs by bisection (eight or
nine in bench trim). The phase tones now run at 50 ns, which moves the change from 30 to 300 mVpp by at most
0.007 deg at the three corners (runs given in benches/phase.py). The search now starts from the DAC's law,
f0 going as 50 + code, and then takes the straight line between the codes either side of the target. It ends
on the same two neighbouring codes as the bisection, so it chooses the same code, in three or four AC runs
(two more than codes 0, 31 and 63 in bench trim); tests/test_measure.py holds both. Bench trim at typical and
slow gave the same codes and figures as the CI run of f88be87 at all three temperatures.

With these two changes the same CI took 23 min 10 s (commit 55d0470): the ngspice runs spent less CPU, but
the spec check still took 1155 s. Two more causes showed in its run folders. Every bench at one corner ran the
same settling run and the same AC runs as bench trim, and the runs of the last rows, the stress bench's above
all (168 s), ran nearly alone at the end. The own rows in signoff/risbi.toml now stand with the longest runs
first. A store of ngspice results by a digest of the deck (commit 66988b1), so that an identical deck took an
earlier run's result, cut the spec check to 1071 s, but the sign-off then ran the whole spec check once more
from clean at two runs at a time, which took far longer than the store saved; CI was stopped and the store
taken out again.

With the rows reordered, CI on a clean clone of 0da623b took 25 min 21 s: spec check 1270 s, faults 188 s.
Its ngspice logs showed two more causes. The ramp deck took 646 s at slow, 0 C against 70 s at typical, for
the same number of time points. Run alone with ngspice's accounting, Sparse 1.3 spent 301 of its 361 s
refactoring the matrix: while the supply is low, the nodes that only leakage holds leave it ill-conditioned.
The deck now has the 1 Tohm shunt at every node that the project's other whole-filter decks already had. The
same run then takes 44 s, and ramp_cm at slow moves from 0.899 to 0.889 mV. Second, every whole-filter run
spent its time in the device models and in Sparse 1.3. The settling, AC, tone, wake-up and rejection runs
now solve with ngspice's KLU at the same tolerances. Each deck below is one of the CI run of 0da623b, run
alone with each solver:

- settling, typical: 42.3 s with Sparse, 32.6 s with KLU; the end states agree within 4 uV.
- AC at slow, code 47: 6.07 and 3.33 s; the response agrees within 5e-6 of itself, the supply current
  within 1e-8 of itself.
- wake-up, typical: 154.5 and 128.9 s; the wake-up reads 338.472 and 338.471 us.
- the phase bench's two tones, typical: 115 and 151 s with KLU; each phase agrees with the CI run's within
  4e-5 deg.

ngspice has no .noise with KLU, so the noise run keeps Sparse 1.3. So do the stress bench's operating points,
since KLU once reported power-down nodes as singular (note above), and the decks that the sign-off runs
itself. signoff sim at typical of the benches trim, wake, phase, reject, noise and model, and of ramp at slow,
then printed the figures of the CI run of 0da623b within 1e-4 of themselves, and the gains at f0 within
2e-5 dB, except ramp_cm. A settling run at
ngspice's default trtol of 7 took 32% less time again with an end state within 71 uV, but was not adopted.
CI on a clean clone of dcefdb0, with both changes, then took 16 min 54 s on 8 cores with the machine to
itself (spec check 822 s, faults 128 s), within the 20 minutes. Against the run of 0da623b its rows differ by
at most 0.3 dB in THD (a sample at -76 dBc), 0.7 us in wake-up, 0.01 mV in ramp_cm and 2e-5 dB in the gains,
and by under 1e-4 of themselves in every other row.

KLU stops at the enable edge in two mismatch samples
----------------------------------------------------

In the CI run of 669a4e1 five ngspice runs stopped and passed on the project's first retry, which follows
only "timestep too small" or a failed transient operating point, keeps the tolerances and runs the transient
with its largest step at 70%: the settling runs of benches trim and wake in the typical mismatch samples 1
and 2, and bench wake's wake-up run in sample 1. Each kept deck shows the shorter step; the logs of the
first tries are overwritten by the retry. Run again alone from that CI's decks at their first time grid, the
settling and wake-up runs of sample 1 stop with KLU at the enable edge (1.05 and 20.05 us) with "timestep too
small ... trouble with node code0", and run through with Sparse 1.3, which gives the wake-up run 338.891 us and -76.653 dBc,
the figures of the CI run of 0da623b. With KLU and the 70 ns grid they read 338.229 us and -76.336 dBc. The
stops sit where the review's R22 places a race: on the enable edge the DAC's code gates switch from the code
bit and the enable, and node code0 feeds them. The cause was not traced further here. The fix planned is the
race-free code gates of the control-logic step, after which the retries go (R23); until then the README
names the runs that needed a retry. Keeping Sparse for the runs that hold the enable edge (settling and
wake-up) would give back about 18 of the CPU-minutes that KLU saved (an estimate from the ngspice logs of the
CI run of 0da623b: 23% of 53 CPU-minutes of settling and 17% of 35 of wake-up), and was not adopted, since
the CI run of 669a4e1 already took 19 min 16 s.

Code gates that raced on the enable edge
----------------------------------------

Both lines of every code bit were NORed with enb, and sel was the NOR of selb and enb. On the enable edge
sel therefore rose for the 2 ns that selb took to follow, a runt of up to 1.27 V on each tree switch whose
bit was 0. The series PMOS node inside each NOR floated in power-down and was kicked to -0.49 V on the same
edge, which put 3.79 V across the PMOS above it. Every CI run that stopped with "timestep too small" at the
enable edge had code0 at 0. The gates were redrawn: selb is NOR(code, enbd) and sel is NOR(codeb, enbd), with
codeb from a static inverter on each code pin, so only the enable moves on the edge and no line sees a runt.
The enable comes in through two inverters, and the second one's switches are starved by long devices (0.3 um
wide, 6 and 10 um long) whose gates sit at the rails, so enbd falls in 30 ns and rises in 45 to 65 ns at
every corner. A first cut had the long devices themselves as the switches. Their gate capacitance then
coupled the fast edge of the first inverter onto enbd, which only the weak device held, and the stress bench
saw enbd kicked to 3.59 V at typical on the enable edge. With short switches the kick is about 30 mV in a
bench of the stage alone. A pull-down on each NOR's series node, gated by the enable, holds it at vss when
off. With the new gates bench wake ran at typical and in its five mismatch
samples with no stop at the enable edge (`signoff sim signoff/risbi.toml wake --corner tt_3v3_27`, at the
working tree of this change). The 24 new devices shift the order of the mismatch draws, so each sample is a
different part from the samples before.

KLU stops where pdctl releases the reset
----------------------------------------

In that run, mismatch sample 2's wake-up run still stopped once with KLU on its 100 ns grid and passed on the
70 ns grid of the retry (326.9 us, -68.29 dBc). Run again alone, the deck stops at 35.34 us with "timestep
too small ... trouble with node code0", just as pdctl's Schmitt trigger starts to regenerate: dn falls from
3.2 V to 0 in 3 ns and rstb rises. The node that ngspice names is static at 0 V there, so the name misleads.
The same deck with Sparse 1.3 runs through on the 100 ns grid (324.2 us, -68.43 dBc, 299 s), and with 20 fF
more on dn KLU ran through too. The Schmitt is a normal regenerative stage, and dn already carries about
20 fF of gate, so the capacitance was not added to the circuit. The wake-up run now solves with Sparse, at
about a fifth more CPU time than with KLU. The settling runs keep KLU, and a stop there would show as a
retried run in the bench's retried_runs figure.

Stress count taken from the end of the record
---------------------------------------------

The first stress bench ran one transient with en low and one with en high and settled, at codes 0 and 63,
and counted the MOS over 3.3 V between gate, source and drain at the last point of each. It missed the
edges, and with them the series PMOS node (mid) of the DAC's code gates, which floats in power-down. At
typical with code 63 the enable edge kicks xselb's mid from 0.24 V to -0.49 V, so each xselb M1 holds
3.79 V from drain to source, and 40 us later still 3.73 V. It also left out gate to bulk, which a device
whose channel is off holds across its oxide. At typical it no longer ran at all with the drawn resonator,
because Newton found no power-down operating point without a shunt.

The bench now runs one transient for each code: standby from Newton's power-down state (the 1 Tohm shunt of
the other whole-filter runs, since at typical Newton found none with no shunt or with 1 Pohm), the enable
edge, 70 us of settled filter with the tone, the disable edge and 30 us of standby. It keeps each device's
largest voltage in each of these parts, and counts gate to bulk wherever the device is off. The counts of
devices over the rating, by state and kind, are these (a device counts once in each cell, schematic with the
resonator extracted, runs ``signoff sim signoff/risbi.toml stress --corner CORNER --samples 0 --out
build/signoff/record-stress-CORNER`` at commit 1042b74).

.. list-table::
   :header-rows: 1

   * - Corner, state
     - Any
     - Gate-source
     - Gate-drain
     - Drain-source
     - Gate-bulk
   * - tt_3v3_27, standby
     - 0
     - 0
     - 0
     - 0
     - 0
   * - tt_3v3_27, enable edge
     - 375
     - 138
     - 157
     - 116
     - 184
   * - tt_3v3_27, settled
     - 6
     - 0
     - 6
     - 6
     - 0
   * - tt_3v3_27, disable edge
     - 134
     - 84
     - 111
     - 87
     - 6
   * - ff_3v6_70, standby
     - 314
     - 108
     - 141
     - 68
     - 152
   * - ff_3v6_70, enable edge
     - 629
     - 560
     - 581
     - 117
     - 152
   * - ff_3v6_70, settled
     - 71
     - 50
     - 68
     - 34
     - 0
   * - ff_3v6_70, disable edge
     - 171
     - 134
     - 153
     - 104
     - 14

With en low (standby or the disable edge) 134 devices are over at typical and 323 at fast, and with en high
(the enable edge or settled) 375 and 629. The enable edge holds most of them. While the bias comes up the
DAC string and the OTAs' internal nodes are still near vss, and the code gates and reset switches drive
their gates to the full supply. At fast the edge also takes vbuf's M8 to 3.80 V and the resonators' reset
switches to 3.75 V. The disable edge kicks pdctl's m11_1 above vdd, which puts 3.67 V (typical) and 3.93 V
(fast) across M11B, and the OTAs' first-stage outputs to -0.22 V (typical) and -0.30 V (fast).

In power-down each OTA's first-stage nodes (t1, o1p, o1n) are held only by leakage, so their standby level is
set by whatever else is on the node. At fast, code 0, Newton puts them at 0.29 V with the 1 Tohm shunt,
0.93 V with 1e13 ohm, 1.74 V with 1e14 ohm and 3.45 V with no shunt, and 2 ms after power-up from zero they
sit at 0.07 V. The standby count there moves with them, from 308 devices with the bench's shunt to 436 with
none (operating points by hand of the bench's code-0 deck with en held low). The count of the standby state
is only as firm as these levels, until every such node is driven in power-down.

With KLU in place of Sparse 1.3 the bench's run at typical, code 0, stops 52 ns into the enable edge with
"timestep too small ... trouble with node code0", as the runs in the note above did, and the same deck runs
through with Sparse 1.3 (by hand, at commit 1042b74). The bench keeps Sparse 1.3, as it did before, and has no
retries, so such a stop fails it. It takes 179 s of ngspice CPU time at typical and 167 s at fast for both
codes.

AC runs four times slower with the slowed enable
------------------------------------------------

The first CI run with the new code gates and the held and model benches took 35 min 37 s (commit c8e3801,
spec check 1780 s, with a second worker's model runs on two of the eight cores). Its AC runs of the whole
filter took 18 to 25 s where they had taken about 5. Run alone, the operating point of one of them needed 55
Newton iterations. The nodes of the DAC's slowed enable stage (ens, enbd and the two nodes between the
switches and their starving devices) were left to Newton, because only the nodes that a rule moves to the
run's code kept their settled level, and the starved stage gives Newton little current to pull them with.
With those four nodes at their settled level the same operating point took 16 iterations, and an AC run at
typical is back to about 4 s. Those nodes do not follow the code, so they keep the settled level, and a test
now holds that every node of the DAC has a rule.

One settling run still stops with KLU at the enable edge
--------------------------------------------------------

In the CI run of 1e10653 one of the 556 ngspice decks of the 62 command-bench runs needed the finer grid: the settling run of
bench trim at slow, 0 C, mismatch sample 3 (row range_top_mismatch, retried_runs 1 in doc/records/rows.csv).
Run again alone from that CI's deck on its first grid, it stops with KLU at 1.054 us, halfway up the enable
edge, with "timestep too small ... trouble with node code0", and the same deck with Sparse 1.3 runs through
the edge. The code gates no longer race, so the stop is not the runt that R22 found, and which node KLU
stumbles on was not traced in the time left. The settling runs keep KLU, since Sparse would cost about a
fifth more of their CPU in a CI already over 20 minutes, and the finer grid shows as the figure.

CI at 25 minutes with the rows of the held, model and stress benches
--------------------------------------------------------------------

With the held bench (eight runs), the model bench at three temperatures, the stress bench at two corners and
the wake-up run on Sparse, CI on a clean clone of 1e10653 took 25 min 26 s on 8 cores, spec check 1274 s and
faults 181 s, against 16 min 54 s for dcefdb0. Its ngspice runs add up to about 174 minutes, so the spec
check was bound by the cores, not by a long run left alone at the end. By bench: trim 53 min (34 runs, 20 of
them the samples of range_top_mismatch, which reads only f0 at code 63 but runs the whole search), wake-up
45 min (eight runs, each about 4.7 min of transient), phase 30 min, model 18 min, held 11 min, stress 6 min,
reject 4 min and ramp 4 min. A bench for range_top_mismatch that runs code 63 alone would save about 10
minutes of ngspice, about 1.7 min of wall time; that and a shorter wake-up record were not tried, so CI stays
over its 20 minutes.

VC1 buffer under 55 deg with the DAC's tap and the filter's load
----------------------------------------------------------------

The buffer's compensation was sized for 2.7 pF on vc1, on a bench that drove vtap from an ideal source. In
the filter vtap sits behind the DAC's tree and string, (50 + code) units above vc2 of about 1 kohm each at
typical (VC1 - VC2 is 0.468 V at code 63 in bench trim, over 113 units of the 4 uA string), and the input
pair coupled the loop signal onto it: at the crossover vtap moved by 14 to 19% of the signal at the feedback
gates (runs by hand of bench vbuf's loop decks at commit cc095f0, not kept). vc1 carries 6.0 to 6.2 pF at
typical, slow and fast (bench vbuf, load_pf). The loop read 45.6 deg at fast. Two 26 um MIM units (2 pF) now
hold vtap, the Miller capacitor is two 28 um units (2.4 pF), and the vbuf bench runs the buffer in the whole
filter. A first cut drew them as one 40 um and one 36 um MIM, wider than the 30 um that the kit's MIM
generator draws.

Bias bench stopping where pdctl's Schmitt trigger switches
----------------------------------------------------------

With the buffer's new capacitors the bias bench stopped at typical with "timestep too small" at 5.05 us,
halfway up the en edge, at node b of the pdctl of copy a. 1 pF on each en pin let the clean deck run, but
with the start-up fault planted it then stopped at typical and slow in the same place, where en reaches about 1.6 V and node a begins to fall. Any small change
(1% on one en resistor, 1 ns on one edge, another chgtol) let the deck run, so the stop lived on the step
sequence, and 100 Newton iterations a time point did not help. The nodes of the enable buffer's Schmitt
trigger (a, b, sp1, sn1) carried only their devices' capacitance. With 2 fF of estimated wiring on each
internal node of the enable buffer and the reset release, every bias deck that had stopped ran through, but
in the CI run of 4928ba1 the settling run of every whole-filter bench at slow then stopped with KLU at
1.054 us, at the same point of the en edge, and passed on the finer grid. With 5 fF (about 50 um of Metal1)
that settling run and all the bias decks run through (the settling run also with 10 and 20 fF; runs by hand
of the stopped decks), and the bench gives the start-up figures of before (9.9, 11.1 and 8.9 us at typical, slow and fast). The faulted copy runs and
misses bias_startup at all three corners. Which term of the device model Newton stumbles on at the start
of the regeneration was not traced.

Tone at slow over +1 dB at the low end of the input range
---------------------------------------------------------

The input resistor had been centred on the AC gain at f0 at slow, with the input at vcm - 50 mV from 1 ohm
(+0.98 dB), against the 300 mVpp tone after wake-up at fast, vcm + 50 mV through 1 kohm (-0.98 dB). At fast
the tone sits 0.06 dB under the AC gain and the centre allowed for it, but at slow the tone sits 0.02 dB above
it, and no bench ran the tone at the low end of the common mode: the wake bench drives vcm + 50 mV through
1 kohm and bench lowcm is an AC bench. Bench lowtone, the wake bench driven from vcm - 50 mV through 1 ohm,
gave +1.0002 dB at slow (signoff sim at ss_3v0_0 on the circuit of 823b1db, code 46).

The input resistor was then centred on the tone at both ends, on the wake bench's 100 ns step. Runs by hand of
lowtone at slow and wake at fast on worktree copies (resonators extracted), with mrc_r5's two stacked lengths:

.. list-table::
   :header-rows: 1

   * - mrc_r5 stack
     - Tone at slow, vcm - 50 mV, 1 ohm
     - Tone at fast, vcm + 50 mV, 1 kohm
   * - 7.8 um and 7.8 um (before)
     - +1.0002 dB
     - -0.9817 dB
   * - 7.81 um and 7.81 um
     - +0.9887 dB
     - -0.9928 dB
   * - 7.81 um and 7.805 um (kept then)
     - +0.9916 dB
     - -0.9900 dB

That left margins of 0.008 and 0.010 dB, which the next note shows to lie inside the step's error. The spread
between the ends is 1.98 dB and the centre does not narrow it. The levers tried against the spread when the
input resistor was first centred (commit 30b2522, runs by hand of bench lowcm's AC decks on copies of the
netlists, not kept) count as the attempts on it:

- The VC2 overdrive about 0.1 V higher (bias M14 10 um wide) narrowed the span at slow from 0.81 to
  0.59 dB, but fast fell by 0.44 to 0.60 dB and the whole span grew from 1.91 to 2.32 dB.
- The VC2 overdrive lower (M14 26 um) narrowed the whole span to 1.80 dB, but took Vov2 at slow under the
  0.25 V that the swing and the input range need.
- Rz as 35% rppd and 65% rhigh moved the gain by -0.20 dB at slow and +0.16 dB at fast, mostly through
  rhigh's temperature coefficient, and would need the resonator redrawn.
- Shorter input devices (W L of 6.75 um2) cut the common-mode slope at slow from 7.6% to 5.9% per 100 mV,
  with a fifth of the gate area, so about 2.3 times the mismatch.

CI at 35 minutes with bench lowtone
-----------------------------------

CI on a clean clone of 954d901, the first with bench lowtone, took 35 min 26 s on 8 cores (spec check
1876 s, faults 168 s), against 20 min 18 s for 2e96057 and the 30 minutes that CI aims at. The three
lowtone runs took 354 to 412 s each, and their row stood among the short rows, so they started at 1461 to
1508 s and ended 70 s after every other run. Their row now stands first among the project's own rows, and
CI on a clean clone of 251982f took 33 min 24 s (spec check 1765 s, faults 148 s), still over 30 minutes. The
rest of the rise was not traced: in that run the nominal wake-up runs took 373 to 397 s and the wake-up
samples 473 to 558 s with all 8 cores busy, against about 4.7 min each in the run of 1e10653, and the same
lowtone run took 237 to 255 s with three runs side by side.

Tone gain read low on the 100 ns step
-------------------------------------

Benches wake and lowtone ran their transient with a largest step of 100 ns, and Gear's damping at that step
lowers the 300 mVpp tone gain. With the circuit of 8dd806d, runs by hand at one corner each (resonators
extracted) gave:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - 100 ns (CI run of 251982f)
     - 25 ns
     - 12.5 ns
   * - lowtone, slow
     - +0.9916 dB
     - +1.0057 dB
     - not run
   * - wake, fast
     - -0.9900 dB
     - -0.9717 dB
     - -0.9715 dB

So the centre of the previous note sat 0.014 to 0.018 dB low, and the tone at slow with the input at vcm -
50 mV from 1 ohm missed by 0.006 dB. Both benches now run at the tone runs' 25 ns, where halving the step
moves the gain by 0.0002 dB, and mrc_r5's stacks are 7.825 um and 7.82 um (5.143 R0 at typical on bench
mrc), which lowers every gain by 0.017 dB. On the 25 ns step that gives +0.9886 dB at slow and -0.9883 dB at
fast (-0.9739 dB at ff, 3.0 V, 70 C), margins of 0.011 and 0.012 dB, and the CI run of 658dcf8 gives the
same two figures. The spread is still 1.98 dB. That CI run took 28 min 21 s on 8 cores (spec check 1535 s,
faults 116 s), with the eleven wake and lowtone runs on the 25 ns step; why it took less than the run of
251982f on the 100 ns step was not traced.
