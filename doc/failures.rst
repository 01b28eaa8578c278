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
typical).
