# RISBI

RISBI is a tunable sixth-order Butterworth bandpass filter in MOSFET-C form on IHP SG13G2. It is centred on
100 kHz with a 10 kHz bandwidth and selects the carrier in the bioimpedance channel of a wearable patch, ahead
of the demodulator. It runs from one 3.0 to 3.6 V supply over 0 to 70 C, wakes from power-down in a few
hundred microseconds and draws a few nanoamperes while it is off. A 6-bit pin code trims f0 once, and the bias
makes every MOS resistor track 1/Rb, so f0 holds over temperature after that trim.

```
                      en                      code0..code5
                       |                           |
                  +---------+   pbias    +-----+   |   +------+
                  |  pdctl  |----------->| dac |<--+   | vbuf |
                  +---------+  enb rstb  +-----+ vtap  +------+
                       |                    ^  \________^   |
                  +---------+  vc2          |               | vc1
                  |  bias   |---------------+               |
                  +---------+  vcm, pbias                   |
                       |                                    |
        vc1, vc2, vcm, pbias, enb, rstb to every block below v
  inp  +------+   +-------------+      +-------------+      +-------------+  outp
  ---->| 5 R0 |-->| resonator 1 |<---->| resonator 2 |<---->| resonator 3 |------>
  inn  +------+   +-------------+      +-------------+      +-------------+  outn
                  damping 10 R0     coupling 10 R0, 20 R0     damping 10 R0
```

The filter is the leapfrog simulation of the doubly terminated third-order Butterworth ladder, turned into
three coupled resonators of two integrators each (R0 = 72.3 kohm, C = 22 pF). Every resistor is Czarnul's
cross-coupled four-transistor MOS resistor, whose conductance is set by VC1 - VC2. The DAC sets VC1 - VC2
through the buffer, and the bias gives vc2 and the common mode vcm. An rppd resistor in series with each
integrating capacitor cancels the OTAs' excess phase. doc/error_budget.rst explains the budgets and
doc/design_review.rst the faults found in the plan and how each is covered.

## Results

Every figure below is a transistor simulation of the schematics (no block is drawn yet), from the sign-off
run `signoff run signoff/risbi.toml` of 2026-12-23 on this machine. Each bench finds its own best code.
The wake and trim benches drive the input through 1 kohm per side with its common mode at vcm + 50 mV, and
load each output with 1 pF.

RESULTS_TABLE

The model row (f0 of the Verilog-A model against the transistors) is not run yet, because the model is not
built. signoff/pending lists it with every other open item, and CI prints that list.

## Use

You need ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), python3 with venv, and
the `signoff` command. signoff is the project's sign-off tool and is required: only a run whose last line
reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

```
make tt                      # netlist, then the whole filter at typical: f0, bandwidth, peak gain, wake-up
make test                    # tests of the Python measurements
make trim CORNER=ss_3v0_0    # best tune code at one corner
make signoff                 # the whole sign-off, as CI runs it
```

`make tt` takes about six minutes and `make test` a few seconds. `.ci/run` installs what it needs, builds
everything from source in `build/`, runs `make test` and `signoff run signoff/risbi.toml`, and prints
signoff/pending.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | vss is the substrate |
| en | input | 3.3 V CMOS | high runs the filter, low powers it down |
| code0 to code5 | input | 3.3 V CMOS | tune code, code5 the MSB, a higher code gives a higher f0; static during a burst |
| inp, inn | input | common mode vcm +/- 50 mV | 300 mVpp differential nominal, source at most 1 kohm per side |
| outp, outn | output | common mode at vcm | load at most 1 pF per side |
| vcm | output | about 0.8 V | common-mode reference for the stage ahead, gates only |

The input resistor is about 140 kohm per side, so a 1 kohm source costs about 0.06 dB of gain, which the gain
budget carries. A larger source costs more and is not covered.

At 3.6 V the rail-driven gates (inverters, switches, the DAC tree) see more than the kit's 3.3 V VGS rating.
Those devices use at least the rated lengths (0.6 um NMOS, 0.5 um PMOS), and the overstress at the top of the
supply range is accepted.

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | xschem leaf cells: ota, mrc_r1 to mrc_r20, resonator, bias, dac, vbuf, pdctl (dac and vbuf are drawn by cells/draw.py) |
| spice/ | risbi.spice, the hand-written top level with its estimated wire loads |
| benches/ | ngspice decks and Python command benches, one per bench in signoff/risbi.toml |
| risbi/ | raw-file reader, measurements, ngspice runner and the whole-filter testbench |
| tests/ | tests of the measurements, with their synthetic cases in tests/cases/ |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | error budget, design review and design failures |
