# Test cases

make_cases.py holds each case's known answer and writes its raw file. The tests call it once a session into a
temporary folder (tests/conftest.py), which is removed when the session ends, so no waveform is kept here. The
divider files are ngspice's own output of a small deck, and the others are written by the script in ngspice's
format.

Known answers come from the closed form of each case, never from its samples. The band edges of a tilted
response are found by root finding on the response itself, and a settling time is where the analytic envelope
last leaves its band. The cases that matter most for the wake-up and trim figures are these:

| File | Case | Why it is there |
|---|---|---|
| tilted6.raw | sixth-order bandpass times (s/w0)^2 and (w0/s)^2 | the gain at f0 is about 0.3 dB under the peak, as in the real filter |
| wake.raw | envelopes that ring through the 1% band, and one that enters it once | the settling time must be the last exit, not the first entry |
| wake.raw | time points repeated at 20, 20.1 and 300 us | ngspice repeats a time point at a breakpoint |

The command benches are tested with the same generator (tests/test_benches.py). There ngspice is replaced by a
stand-in that answers each deck with a raw file: a sixth-order bandpass whose f0 moves with the tune code, a
settling tone, and a noise summary with known shares.

tests/slips/ holds deliberate measurement bugs as patches. Its test applies each to a copy of the tree and checks
that the tests named there fail, and it lists the cases that can't see a given bug as expected misses.
