Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it by hand and reported faults that they could show. A second review of the plan
added R8 and R9. The table keeps each fault, its severity, the fix as built and the test or run that covers it.
Where the covering run is still missing, the row says so and the item stands in ``signoff/pending``.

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
     - Rows gain, function and gain_mismatch at every corner, ota_pm with Rz in place. The worst gain at f0 is
       -0.64 dB at fast and -0.75 dB in a mismatch sample.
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
     - C = 22 pF.
     - Stretch row noise, from .noise, which shows the MOS resistors' channel noise and the rppd noise apart.
       The row is still missed at 201 uVrms (MOS resistors 152, OTAs 131) and stands on the pending list.
   * - R6
     - The output integrator's OTA could not hold 55 degrees with a 2 pF pin load.
     - medium
     - The output load is at most 1 pF per side, and the ota bench loads the OTA as the third resonator's
       output integrator with that load.
     - Row ota_pm.
   * - R7
     - Rail-driven gates see 3.6 V at the fast corner, above the kit's 3.3 V VGS rating.
     - low
     - Those devices use L of at least 0.6 um (NMOS) and 0.5 um (PMOS). The overstress at 3.6 V, which the
       supply range requires, is stated here and in the datasheet.
     - This table. The datasheet is not written yet.
   * - R8
     - With en low nothing set the OTA outputs' common mode, so leakage could take them near vdd, and on wake
       the PMOS input pair would be cut off and the filter could latch with its outputs high.
     - high
     - Every OTA pulls both outputs to vss while en is low, so the input pair starts on and the common-mode
       loop brings the outputs up to vcm.
     - The ramp bench (supply ramp with en high, every OTA's output common mode at vcm), and row function.
   * - R9
     - A 10 kohm source costs about 0.6 dB of gain against the input resistor's 140 kohm per side, which no
       budget or bench bounded.
     - medium
     - The pin table allows at most 1 kohm per side (about 0.06 dB), the gain budget carries that loss, and the
       trim and wake benches drive the input through 1 kohm per side.
     - Rows gain and function.
