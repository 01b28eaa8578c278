Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it by hand and reported faults that they could show. A second review of the plan
added R8 and R9. The first landed schematic was then reviewed by reading its netlists and waveforms and by
taking the operating point of every MOS at the corners and crossings, which added R10 to R15. Extracting the
drawn resonator added R16, and building the Verilog-A model and redrawing the DAC added R17 to R20. The review of the
landing that met the specification added R21 to R30, and the review of the plan's next steps P1 to P5. Later
landings added R31 to R35: the VC1 buffer in the filter, the gain over the input's common-mode range, three
statements corrected, the tone at the low end of that range, and the time step of the tone. The table keeps
each fault, its severity, the fix as built and the test or run that covers it. Where the covering run is still
missing, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - OTA excess phase raises the resonators' Q. With a 12 MHz GB and no correction the gain at f0 is about
       +2.9 dB at typical, and since trim fixes f0 while GB follows the bias, no fixed predistortion holds at
       every corner.
     - high
     - An rppd Rz in series with each integrating capacitor, so the lead tracks the lag through rppd and MIM
       ratios. Rz = (1 + Cn/C)/(wt C) over-corrected by 0.6 dB, so Rz was set in the whole filter at typical
       (277 ohm, rppd 4 um by 4 um). No GB predistortion and no middle damping.
     - Rows gain, function and gain_mismatch at every corner with the resonator extracted, ota_pm with Rz in
       place, and the drawn resonator's own row excess_phase (signoff/resonator.toml). The worst gain at f0 is
       -0.59 dB at fast, -0.62 dB for the tone after wake-up at fast and -0.53 dB in a mismatch sample.
   * - R2
     - The MOS resistor devices gated at VC2 run at about 0.1 V overdrive and pinch off with a 300 mVpp tone at an
       input common mode of vcm + 0.1 V, losing about 1 dB of gain.
     - high
     - The vc2 diode of the bias is sized on its own for an overdrive of at least 0.25 V (the bias bench gives
       0.26 V at slow, 0.29 V at typical and 0.36 V at fast). The input common-mode range is vcm +/- 50 mV,
       and the trim and wake benches run at vcm + 50 mV taken from the vcm pin.
     - Rows thd, function and gain at every corner, with the common mode at its limit.
   * - R3
     - Headroom binds at slow, 3.0 V and 70 C, where VC1 at code 63 would reach the buffer's ceiling and f0
       would stop near 94 kHz.
     - medium
     - MOS resistors wide enough that VC1 - VC2 is about 0.45 V at code 63 at typical, and a PMOS output in the
       buffer.
     - Rows range_top and range_bottom at 0 and 70 C at every corner.
   * - R4
     - Long MOS resistors act as RC lines at 100 kHz, so the passband peaks by 0.4 to 0.7 dB.
     - medium
     - Every MOS resistor device keeps w0 L^2 / (mu Vov) at or below 0.08 (L at most 31.2 um).
     - The mrc bench's admittance of 20 R0 at 100 kHz, in the error budget.
   * - R5
     - The noise estimate was three to five times low, because an MOS resistor is noisier than a resistor by
       (Vov1 + Vov2)/(VC1 - VC2).
     - medium
     - C = 48.8 pF at typical (thirty-six 30 um MIM units, the largest that the kit's generator draws), with the
       MOS resistors 2.25 times wider in conductance and the low-noise OTA.
     - Stretch row noise, from .noise, which shows the MOS resistors' channel noise and the rppd noise apart.
       The row is met at 137.5 uVrms with the resonators extracted (MOS resistors 105.3, OTAs 88.4;
       make record-noise at commit 453df2f), after k = 2.25 and the low-noise OTA (doc/error_budget.rst).
   * - R6
     - The output integrator's OTA could not hold 55 degrees with a 2 pF pin load.
     - medium
     - The output load is at most 1 pF per side, and the ota bench loads the OTA as the third resonator's
       output integrator with that load.
     - Row ota_pm.
   * - R7
     - Rail-driven gates see 3.6 V at the fast corner, above the kit's 3.3 V VGS rating.
     - high (raised by R13)
     - Those devices use L of at least 0.6 um (NMOS) and 0.5 um (PMOS). The count of devices above the rating
       is cut where a power-down state allows (R13), and what remains is stated in the README and listed in
       ``signoff/pending`` as ``overstress``.
     - Bench stress (``make stress``) and the pending list. The datasheet is not written yet.
   * - R8
     - With en low nothing set the OTA outputs' common mode, so leakage could take them near vdd, and on wake
       the PMOS input pair would be cut off and the filter could latch with its outputs high.
     - high
     - Every OTA pulls both outputs to vss while en is low, so the input pair starts on and the common-mode
       loop brings the outputs up to vcm.
     - The ramp bench (supply ramp with en high, every OTA's output common mode at vcm), and row function.
   * - R9
     - A 10 kohm source per side loses gain at the input cell, which no budget or bench bounded.
     - medium
     - The pin table allows at most 1 kohm per side. Each pin sees the summed conductance of two input
       devices, so 1 kohm costs 0.16 to 0.17 dB, which the gain budget carries. The trim and wake benches drive
       the input through 1 kohm per side, bench lowcm through 1 kohm and 1 ohm.
     - Rows gain, function, gain_low_cm and gain_low_cm_stiff.
   * - R10
     - The OTA's common-mode sense devices M11 to M14 were saturated (VSD - VDSAT of +0.04 to +0.13 V), not in
       triode as the specification asks, so the output common mode moved 150 to 250 mV with the swing.
     - medium
     - The sense and reference pairs (0.64 um by 4 um, bulk on their tail node) run in triode, loaded by PMOS
       cascodes into a current mirror whose high-gain node ncm drives the first-stage loads, compensated by
       57 kohm and 16 pF. A first fix without the mirror met every row but left -398 to +124 mV of
       common-mode offset in ten mismatch samples (doc/failures.rst).
     - Own rows ota_cmfb_triode (VDSAT - VSD of the sense devices at zero and +/-0.5 V per side, at least
       30 mV) and ota_cm_offset (ten mismatch samples, within +/-30 mV), with ota_pm and ota_cmfb_pm.
   * - R11
     - Devices outside the hv model's range (L of 0.45 or 0.40 to 10 um, W of 0.3 to 10 um a finger): the long
       MOS resistors (15.6 and 31.2 um), the start-up device (100 um), the reset-delay source (12 um) and
       wide single fingers in the bias and the buffer.
     - medium
     - Long MOS resistor devices are stacks of 7.8 um devices on one gate, with widths refitted so that 5, 10 and
       20 R0 stay within 0.5% at every corner. The start-up device is one 0.3 um by 10 um PMOS, the reset
       delay source two 6 um devices in series, and wide devices are split into fingers of at most 10 um.
     - tests/test_cells.py reads every netlisted cell and fails on any MOS out of range. Bench mrc prints the
       ratios.
   * - R12
     - Mismatch moved f0 at a fixed code by about 5% sigma, so at slow and 3.0 V code 63 reached only
       108 to 122 kHz in five samples and about 4% of parts would miss the 102 kHz that the range needs.
     - high
     - The constant-gm core (M1 to M4), the DAC's string source and the buffer's input pair and loads are
       2 x 2 arrays of their former devices, which keeps each unit's W and L (and so the mirror ratios and the
       temperature tracking) and quarters the mismatch variance. The core was most of the spread.
     - Own row range_top_mismatch: f0 at code 63 at slow, 3.0 V, 0 and 70 C, ten samples, mean less three sigma
       at least 102 kHz. doc/error_budget.rst gives the sigma and its sources.
   * - R13
     - With en low 227 of 518 MOS saw more than 3.3 V across gate and source or drain at ff, 3.6 V, 70 C, and
       36 with en high. The README called this accepted.
     - high
     - The DAC tree's gate lines are NORed with enb, so with en low every tree gate sits at vss with the
       string, and the start-up branch is one device instead of a stack of ten, each of which held the whole
       supply when off. What is
       left is logic driven from the rails and switches that hold nodes at vss when off, which see the whole
       supply by design. It is stated in the README and listed as ``overstress``.
     - Bench stress at ff, 3.6 V, 70 C with codes 0 and 63, with en low and high. With the resonators extracted
       it counts 328 and 71 of 844 MOS (make record-stress at commit 453df2f), since the extraction lists
       every drawn finger.
   * - R14
     - Settling taken at the first entry into the 1% band and the gain at f0 replaced by the peak gain both
       passed every test, and the bench code had no tests.
     - medium
     - Synthetic cases that ring through the band, a tilted bandpass whose gain at f0 is 0.29 dB under its peak,
       and repeated time points. The command benches and the testbench are run on a stand-in ngspice that
       writes raw files with known answers, and each printed figure is checked with its unit.
     - tests/slips applies each slip to a copy of the package and checks that the named tests fail. The cases
       that cannot see a slip are kept as listed expected misses.
   * - R15
     - With PDK_ROOT unset the netlists held "IS MISSING" for every transistor and make still passed.
     - medium
     - PDK_ROOT defaults to /opt/pdk in the Makefile, and the netlist rule deletes a netlist and fails when
       xschem fails, writes nothing or leaves a missing symbol.
     - make netlist.
   * - R16
     - In the first drawing of the capacitor array the metal4 tracks of one integrator's output and top plates
       ran beside the other integrator's, about 250 fF each, which made the resonator's integrators lead by
       0.08 to 0.19 deg (peak gain 0.23 to 0.51 dB low at Q = 10).
     - medium
     - Each capacitor's two nets take neighbouring tracks, so the coupling adds to that capacitor, and vss and
       vdd bus lines separate the summing lines from the output trunks. Couplings across integrators are at
       most 3.8 fF (doc/layout.rst, doc/failures.rst).
     - Own row excess_phase of the drawn resonator at every corner (signoff/resonator.toml), and every
       whole-filter row on the extracted resonator.
   * - R17
     - Redrawing the DAC as a hierarchy changed the order of its devices, so the fixed seeds gave each device
       another mismatch draw, and range_top_mismatch fell from 103.3 to 101.2 kHz (sigma 3.6 kHz). The row had
       lived on the draw, not on margin.
     - high
     - Every DAC string unit is 3.75 um long instead of 3.55 um, which raises VC1 - VC2 by about 5% at every
       code. The best codes move down by three to five steps. At code 63 at slow, 0 C and at code 0 at fast,
       70 C the string source and the buffer's devices stay in saturation, by at least 0.36 V (operating
       points by hand from the model bench's control decks).
     - Own row range_top_mismatch: 106.9 kHz in the CI run of 623603a. Bench dac at slow: the steps are 4.54 mV
       and monotonic.
   * - R18
     - The model's first fit missed the transistor filter's f0 by 2%. Its OTA and resonator benches took pbias,
       vc2 and vcm from the bias cell without the DAC's load, and it counted the OTA's effect on f0 twice.
     - high
     - Every block bench of the fit takes the control voltages from bias, DAC and buffer together. c and the
       lead resistance are set so that the model's own resonator meets the drawn resonator's f0 and bandwidth
       on the same bench (doc/model.rst, doc/failures.rst).
     - Row model_f0 at every corner (+0.058 to +0.060%).
   * - R19
     - The standby bench found no power-down operating point at slow transistors with bcs passives, 3.0 V,
       0 C, so idd_off was not measured at that crossing.
     - medium
     - The bench powers the chip up from zero (uic) and needs no operating point. No node is undefined in the
       circuit; Newton loses the OTAs' off clusters, which only femtoamperes of leakage tie down.
     - make crossings, standby at every crossing (doc/crossings.rst).
   * - R20
     - A transistor tone at 100 ns steps put the output phase 3 deg behind the AC response, because Gear's
       frequency error moves f0 and the phase of so narrow a filter follows f0 at 0.023 deg/Hz.
     - medium
     - The THD bench's transistor tones run at 25 ns steps, where the 30 mVpp tone is within 0.25 deg of the
       AC. The wake bench runs at 25 ns too, since Gear's damping at 100 ns read the tone gain 0.014 to
       0.018 dB low.
     - Bench thd at every corner (make thd-sweep).
   * - R21
     - The drawn resonator's summing nodes were wired unevenly. sump and ysump carried 13 fF to vdd against 0.2
       to 1.3 fF on the other side, and sump 19 fF to vcm and 12 fF to vc2 against none, so 1 V at 100 kHz on
       vdd reached the differential output at -34.7 dB (slow, code 47).
     - high
     - The resonator is redrawn mirror-symmetric about one P/N axis. The capacitor array lies between the two
       integrators, every P part and route is the mirror image of its N partner, and the supply, bias and
       control lines run on both sides alike (doc/layout.rst). layout/symmetry.py (make symmetry) prints the
       P/N balance of every differential node of the extraction.
     - Own rows reject_supply and reject_bias (a 100 kHz signal on the supply, and on vcm and vc2, at least
       60 dB below at the output) at every corner on the extracted filter, and the layout fault
       layout_sum_mirror, which runs sump beside vdd on one side and must fail reject_supply.
   * - R22
     - The DAC's code gates race on the enable edge, and a NOR's series node floats in power-down.
     - medium
     - selb is NOR(code, enbd) and sel is NOR(codeb, enbd), with codeb from a static inverter on each code pin,
       so only the enable moves on the edge. enbd comes from pdctl's enb through a second inverter whose
       switches are starved by long devices, and falls in 30 ns and rises in 45 to 65 ns. A pull-down gated by
       the enable holds each NOR's series node at vss when off (doc/failures.rst, "Code gates that raced on the
       enable edge"). The OTAs' first-stage outputs and tail (t1, o1p, o1n) are still held only by leakage in
       power-down: no switch already in the OTA reaches them, and one more device belongs to the resonator's
       next drawing, so the standby stress count depends on the level that the bench's shunt gives them.
     - Bench wake at every corner and in the samples with no tolerance retry and its retried_runs figure;
       bench stress over both enable edges (R26).
   * - R23
     - Simulator retries are silent and change figures.
     - medium
     - risbi/spice.py retries nothing that changes reltol, gmin, trtol or the method. A transient that stops
       on its time step is run once more on 70% of its largest step, and every command bench prints
       retried_runs. KLU stopped one wake-up run where pdctl's Schmitt trigger regenerates, so the wake-up run
       solves with Sparse 1.3 (doc/failures.rst, "KLU stops where pdctl releases the reset").
     - Figure retried_runs of every command bench, and its column in doc/records/rows.csv;
       tests/test_benches.py (test_a_retried_run_is_reported) and tests/test_spice.py.
   * - R24
     - f0 after one trim at 27 C is not held over temperature.
     - high
     - Rb is rppd 1 um by 292 um in series with rsil 0.5 um by 243 um (4.2% of Rb), which raises Rb's
       coefficient by about 125 ppm/K and lowers f0's by about 250 ppm/K. The DAC string keeps its own rppd
       (doc/error_budget.rst, "f0 over temperature with the trimmed code").
     - Bench held (trim at 27 C, the code held at 0 and 70 C) and own rows held_low, held_high and their
       mismatch rows at every corner and in five samples; range_bottom, range_top and range_top_mismatch.
   * - R25
     - The model is checked only where it was fitted.
     - medium
     - Temperature is a model parameter, every parameter is fitted from block runs at 0, 27 and 70 C, rz is
       the kit's rppd, the OTA's gain and output impedance are fitted over 60 to 150 kHz, and every MOS
       resistor terminal carries its full load. The drawn wiring capacitance is read from the extraction, and
       only its share on the integrating capacitor is set against the drawn resonator, from f0 at code 31 and
       27 C (doc/model.rst; three attempts on the gain in doc/failures.rst).
     - Own rows model_f0_span, model_bw_span and model_gain_span at codes 0, 31 and 63 and 0, 27 and 70 C at
       every corner; doc/records/model_points.csv.
   * - R26
     - The stress count misses gate to bulk and the enable edges.
     - medium
     - The stress bench takes each device's worst over standby, the enable edge, the settled filter and the
       disable edge, and counts gate to bulk while the channel is off, at typical and fast.
     - Bench stress, stretch rows overstress_off and overstress_on with their counts by kind and state; the
       overstress item stays in signoff/pending until the internal rail.
   * - R27
     - A new user's set-up fails without a word.
     - medium
     - make stops with a message naming PDK_ROOT when the kit is not under it, and xschemrc has the same
       default. The README opens with `make tt` and `make test`. make tt runs the drawn resonator's extracted
       netlist under signoff and names the netlist it ran, and J caps signoff's cores.
     - The README's two commands on a clean clone with an empty HOME, and make with an empty PDK_ROOT.
   * - R28
     - The datasheet has no min/typ/max summary, and some figures and plots name no run.
     - low
     - A min/typ/max table with limit and margin opens the performance section. Records name their runs
       without a machine path, the model's agreement is in doc/records/model_points.csv, and each plot draws
       its limits, the model's fit range and its records' runs. The schematic-against-extracted table was
       removed from the README, since its runs predate the DAC change.
     - make datasheet, which runs no simulation.
   * - R29
     - Schematics with no wires.
     - low
     - ota, mrc_r1, mrc_r5, mrc_r10, mrc_r20, resonator, bias and pdctl are drawn with wires, the size comments
       beside the devices.
     - tests/test_schematics.py holds each redrawn cell's netlisted devices and connections to a committed
       list (tests/cases/cells), so that a redraw cannot change the circuit unseen.
   * - R30
     - The output phase at 100 kHz falls 4.3 / 4.7 / 3.5 deg from 30 to 300 mVpp at typical / slow / fast,
       because the MOS resistors' odd terms lower f0 as the swing grows.
     - medium
     - See P5 and doc/error_budget.rst, section "Phase against amplitude".
     - Own stretch row phase_amplitude (bench phase, transistor tones at the trimmed code, every corner).
   * - R31
     - In the filter, vtap behind the DAC tree and the real vc1 load left the buffer 45.6 deg at fast.
     - medium
     - 2 pF on vtap, Miller capacitor 2.4 pF.
     - Bench vbuf in the whole filter, rows vbuf_pm and vbuf_pm_trimmed.
   * - R32
     - At slow, vcm - 50 mV from a stiff source gave +1.35 dB at f0; the benches drove only vcm + 50 mV
       through 1 kohm.
     - medium
     - Input resistor 5.14 R0, centred over the input range.
     - Rows gain_low_cm and gain_low_cm_stiff (bench lowcm), every corner.
   * - R33
     - Three statements did not hold: the cost of a 1 kohm source, the power-down current with the pins at
       3.3 V, and the held code with slow transistors and bcs passives.
     - low
     - Corrected in the README and crossings.
     - Reading.
   * - R34
     - At slow the 300 mVpp tone from vcm - 50 mV through 1 ohm gave +1.0002 dB; no bench ran it.
     - low
     - Input resistor centred on the tone at both ends.
     - Row function_low_cm_stiff (bench lowtone), every corner.
   * - R35
     - Gear's damping at the wake bench's 100 ns step read the tone 0.014 to 0.018 dB low; converged, slow
       gave +1.006 dB.
     - low
     - Benches wake and lowtone at 25 ns; input resistor 5.143 R0, margins 0.011 and 0.012 dB.
     - Rows function_tt, function and function_low_cm_stiff, every corner.
   * - P1
     - The internal rail rejects little and has no loop to measure near dropout.
     - medium
     - Open. The internal-rail step of the plan takes it. The filter's own rejection rows (R21) hold without
       the rail.
     - Open.
   * - P2
     - vddi overshoots at every wake-up at 3.6 V.
     - medium
     - Open, with P1.
     - Open.
   * - P3
     - The rail's own gates see 3.6 V.
     - medium
     - Open, with P1.
     - Open.
   * - P4
     - The area budget left no room for the rail's decoupling, and the OTA's common-mode capacitor C3 is not
       spare.
     - medium
     - The integrating capacitors are 36 units of 30 um (k = 2.25). C3 and R3 are unchanged.
     - tests/test_area.py counts the cap_cmim area of the whole filter through the netlists' hierarchy
       (0.464 mm2 against 0.55 mm2), and row ota_cmfb_pm runs at every corner.
   * - P5
     - More VC2 overdrive hardly cuts the phase change and breaks the code range.
     - medium
     - See doc/error_budget.rst, section "Phase against amplitude".
     - Own stretch row phase_amplitude.
