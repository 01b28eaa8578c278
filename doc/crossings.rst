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
The trim and code 0 and 63 columns come from runs of the trim bench at commit 658dcf8, which simulates the
extracted resonator, with `signoff sim benches/crossings.toml trim --corner C --samples 0 --at temp=T` (the pin
crossing with `signoff sim signoff/risbi.toml trim --corner ff_3v6_70 --samples 0 --at temp=70 --at pin_v=3.3`).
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
     - 47, 100.13 kHz, 10.07 kHz, +0.16 dB
     - 51.2, 116.5
     - 86.5, 56.8 deg, 0.120 V
     - 73.6 deg
     - 10.8 us, 8.3 us
     - 0.106 nA
   * - ff, 3.0 V, 70 C
     - 10, 99.40 kHz, 9.84 kHz, -0.95 dB
     - 82.5, 187.4
     - 81.5, 49.1 deg, 0.144 V
     - 63.5 deg
     - 9.7 us, 4.2 us
     - 0.913 nA
   * - ff, 3.0 V, 0 C
     - 11, 100.16 kHz, 9.97 kHz, -0.75 dB
     - 81.1, 192.9
     - 79.9, 52.7 deg, 0.118 V
     - 63.6 deg
     - 10.0 us, 6.5 us
     - 0.212 nA
   * - ff, 3.6 V, 0 C
     - 10, 99.23 kHz, 9.87 kHz, -0.77 dB
     - 81.8, 194.5
     - 80.0, 54.5 deg, 0.217 V
     - 63.5 deg
     - 9.0 us, 8.0 us
     - 0.643 nA
   * - ss transistors, bcs passives, 3.0 V, 0 C
     - 13, 99.27 kHz, 9.89 kHz, -0.64 dB
     - 78.0, 181.9
     - 80.9, 51.9 deg, 0.090 V
     - 66.0 deg
     - 10.8 us, 5.7 us
     - 0.029 nA
   * - ff transistors, wcs passives, 3.6 V, 70 C
     - 42, 100.16 kHz, 10.06 kHz, +0.07 dB
     - 53.3, 123.6
     - 85.2, 58.8 deg, 0.245 V
     - 71.1 deg
     - 9.2 us, 11.5 us
     - 2.03 nA
   * - ff, 3.6 V, 70 C, pins at 3.3 V
     - 10, 100.19 kHz, 9.92 kHz, -0.95 dB
     - 83.2, 188.9
     - not run
     - not run
     - not run
     - grows with the high code pins (below)

Every row that these benches measure is met at every crossing that ran. The MOS resistor ratios stay within
0.3% of their values at typical, 5.143, 9.992 and 19.99 R0 (the 20 R0 cell is 19.93 R0 at ss, 3.0 V, 70 C;
bench mrc at each crossing at commit 658dcf8), and the DAC is monotonic everywhere. Two figures that no row holds
are worth knowing. The supply current with the filter enabled reaches 571 uA at ff, 3.0 V, 70 C and 575 uA at
ff, 3.6 V, 70 C with the pins at 3.3 V (the trim bench's operating point in the runs of 658dcf8); the
specification bounds the active current at typical only. The smallest common-mode phase margin is 49.1 degrees
at ff, 3.0 V, 70 C.

The gain at f0 and the 300 mVpp tone after wake-up stay within +/-1 dB at every crossing (runs of the trim,
lowcm, wake and lowtone benches at commit 658dcf8, extracted resonators, the tone on the 25 ns step). The trim column holds the input at
vcm + 50 mV through 1 kohm; the other ends of the input range give:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain at f0, vcm - 50 mV, 1 kohm / 1 ohm
     - Tone after wake-up
   * - ss, 3.0 V, 70 C
     - +0.35 / +0.50 dB
     - +0.497 dB (vcm - 50 mV, 1 ohm)
   * - ff, 3.0 V, 70 C
     - -0.71 / -0.54 dB
     - -0.974 dB (vcm + 50 mV, 1 kohm)
   * - ff, 3.0 V, 0 C
     - -0.02 / +0.15 dB
     - -0.785 dB (vcm + 50 mV, 1 kohm)
   * - ff, 3.6 V, 0 C
     - -0.04 / +0.13 dB
     - -0.786 dB (vcm + 50 mV, 1 kohm)
   * - ss transistors, bcs passives, 3.0 V, 0 C
     - -0.10 / +0.06 dB
     - -0.652 dB (vcm + 50 mV, 1 kohm)
   * - ff transistors, wcs passives, 3.6 V, 70 C
     - +0.40 / +0.56 dB
     - +0.530 dB (vcm - 50 mV, 1 ohm)
   * - ff, 3.6 V, 70 C, pins at 3.3 V
     - not run
     - -0.985 dB (vcm + 50 mV, 1 kohm)

Each crossing ran the tone at the end of the input range that its code puts nearer a limit: the low codes
(fast transistors or bcs passives) lose gain, the high codes gain it.

At ss transistors with bcs passives the standby bench first found no operating point with en low
(doc/failures.rst). It now powers the filter up from zero, so it needs none, and the power-down current is
met at every crossing with the pins at vdd. Each code pin held high at 3.3 V while vdd is 3.6 V leaves the
PMOS of its input inverter with its gate 0.3 V below its source, so that inverter leaks, and the power-down
current grows with the number of high pins. The column gives no figure for that row. With the pins at
3.3 V the stress bench counts 130 and 68 devices above the rating instead of 136 and 71.
