Crossings
=========

The sign-off corners pair slow with 3.0 V and 0 C and fast with 3.6 V and 70 C, and move the resistors and
capacitors with the transistors. The crossings below are the other ends that the specification's ranges
allow. Each block's shortest bench was run once at each of them on the schematic, with `make crossings` at
commit 0fc27aa (benches/crossings.toml adds the corners, and each runs at its own temperature). The pin
crossing drives en and the code pins at 3.3 V with vdd at 3.6 V (`--at pin_v=3.3`). The power-down column comes
from a later run of the standby bench alone at commit 164a5e9, which simulates the extracted resonator, with
`signoff sim benches/crossings.toml standby --corner C --samples 0 --at temp=T` at each crossing.
The buffer column comes from a run of the vbuf bench alone at commit 2dd8c04, with
`signoff sim benches/crossings.toml vbuf --corner C --samples 0 --at temp=T`. That bench runs the buffer in the
whole filter on the extracted resonator and gives the least phase margin of codes 0 and 63 and the trimmed code.
These runs are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim: code, f0, bandwidth, gain
     - Code 0 and 63 (kHz)
     - OTA pm, cmfb pm, triode margin
     - Buffer pm
     - Bias start-up, reset margin
     - Power-down current
   * - ss, 3.0 V, 70 C
     - 51, 99.72 kHz, 10.00 kHz, -0.06 dB
     - 48.9, 111.5
     - 86.5, 56.8 deg, 0.120 V
     - 73.6 deg
     - 10.8 us, 8.3 us
     - 0.106 nA
   * - ff, 3.0 V, 70 C
     - 14, 100.80 kHz, 9.99 kHz, -0.57 dB
     - 78.4, 178.3
     - 81.5, 49.1 deg, 0.144 V
     - 63.5 deg
     - 9.7 us, 4.2 us
     - 0.913 nA
   * - ff, 3.0 V, 0 C
     - 15, 99.73 kHz, 9.87 kHz, -0.63 dB
     - 75.5, 179.6
     - 79.9, 52.7 deg, 0.118 V
     - 63.6 deg
     - 10.0 us, 6.5 us
     - 0.212 nA
   * - ff, 3.6 V, 0 C
     - 15, 100.51 kHz, 9.94 kHz, -0.62 dB
     - 76.1, 181.0
     - 80.0, 54.5 deg, 0.217 V
     - 63.5 deg
     - 9.0 us, 8.0 us
     - 0.643 nA
   * - ss transistors, bcs passives, 3.0 V, 0 C
     - 18, 100.31 kHz, 9.96 kHz, -0.50 dB
     - 72.7, 170.0
     - 80.9, 51.9 deg, 0.090 V
     - 66.0 deg
     - 10.8 us, 5.7 us
     - 0.029 nA
   * - ff transistors, wcs passives, 3.6 V, 70 C
     - 46, 99.88 kHz, 9.98 kHz, -0.14 dB
     - 50.9, 118.0
     - 85.2, 58.8 deg, 0.245 V
     - 71.1 deg
     - 9.2 us, 11.5 us
     - 2.03 nA
   * - ff, 3.6 V, 70 C, pins at 3.3 V
     - 13, 99.95 kHz, 9.90 kHz, -0.58 dB
     - 79.0, 179.6
     - not run
     - not run
     - not run
     - grows with the high code pins (below)

Every row that these benches measure is met at every crossing that ran. The MOS resistor ratios stay within
0.9% of 5, 10 and 20 (20 R0 is 19.83 R0 at ss, 70 C), and the DAC is monotonic everywhere. Two figures that no row holds
are worth knowing. The supply current with the filter enabled reaches 512 uA at ff, 3.0 V, 70 C and 516 uA at
ff, 3.6 V, 70 C (the trim bench's operating point); the specification bounds the active current at typical
only, where it is 364 uA. The smallest common-mode phase margin is 49.1 degrees at ff, 3.0 V, 70 C.

At ss transistors with bcs passives the standby bench first found no operating point with en low
(doc/failures.rst). It now powers the filter up from zero, so it needs none, and the power-down current is
met at every crossing with the pins at vdd. Each code pin held high at 3.3 V while vdd is 3.6 V leaves the
PMOS of its input inverter with its gate 0.3 V below its source, so that inverter leaks, and the power-down
current grows with the number of high pins. The column gives no figure for that row. With the pins at
3.3 V the stress bench counts 130 and 68 devices above the rating instead of 136 and 71.
