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
three coupled resonators of two integrators each (R0 = 73.4 kohm, C = 21.7 pF). Every resistor is Czarnul's
cross-coupled four-transistor MOS resistor, whose conductance is set by VC1 - VC2. The DAC sets VC1 - VC2
through the buffer, and the bias gives vc2 and the common mode vcm. An rppd resistor in series with each
integrating capacitor cancels the OTAs' excess phase. doc/error_budget.rst explains the budgets and
doc/design_review.rst the faults found in the plan and how each is covered.

## Results

Every figure below is a transistor simulation of the schematics (no block is drawn yet), from the sign-off
run `signoff run signoff/risbi.toml` inside `.ci/run` on a clean clone of commit 3ee8871 on this machine. It
ended in SIGNOFF OPEN. Each bench finds its own best code. The wake and trim benches drive the input through
1 kohm per side with its common mode at vcm + 50 mV, and load each output with 1 pF. Typical is tt at 3.3 V
and 27 C, slow is ss at 3.0 V and 0 C with the resistors and capacitors at wcs, and fast is ff at 3.6 V and
70 C with them at bcs. The range rows also run each corner at 0 and 70 C, and the mismatch samples run at
typical with fixed seeds (the range_top_mismatch row at slow).

| Row | Limit | Worst | Where | Range of all runs |
|---|---|---|---|---|
| f0, best code | 98 to 102 kHz | 99.74 kHz | slow | 99.74 to 100.08 kHz |
| -3 dB bandwidth, best code | 8.5 to 11.5 kHz | 9.91 kHz | fast | 9.91 to 9.97 kHz |
| gain at f0, best code | -1 to +1 dB | -0.58 dB | fast | -0.58 to -0.12 dB |
| THD, 300 mVpp at 100 kHz | at most -46 dBc | -77.3 dBc | slow | -80.8 to -77.3 dBc |
| wake-up, enable to 1% envelope | at most 600 us (stretch 400 us) | 315 us | slow | 305 to 315 us |
| active supply current | at most 500 uA at typical | 364 uA | typical | |
| power-down current | at most 200 nA at fast, 3.6 V, 70 C | 3.4 nA | fast | |
| f0 at code 0, at 0 and 70 C | at most 98 kHz | 79.1 kHz | fast, 70 C | 46.8 to 79.1 kHz |
| f0 at code 63, at 0 and 70 C | at least 102 kHz | 111.2 kHz | slow, 0 C | 111.2 to 181.0 kHz |
| f0 at code 63, slow, ten samples, mean less 3 sigma (own row) | at least 102 kHz | 102.6 kHz | slow, 0 C | 102.6 and 105.8 kHz at 0 and 70 C |
| tone gain after wake-up, typical | -1 to +1 dB | -0.37 dB | typical | |
| tone gain after wake-up, every corner | -1 to +1 dB | -0.61 dB | fast | -0.61 to -0.12 dB |
| OTA phase margin in its integrator | at least 55 deg | 81.6 deg | fast | 81.6 to 85.0 deg |
| OTA common-mode loop phase margin | at least 45 deg | 53.0 deg | fast | 53.0 to 58.6 deg |
| OTA sense devices in triode, VDSAT - VSD (own row) | at least 30 mV | 94 mV | slow | 94 to 248 mV |
| OTA output common-mode offset, ten samples (own row) | within +/-30 mV | 24.2 mV | sample 2 | 4.4 to 24.2 mV |
| VC1 buffer phase margin | at least 55 deg | 70.4 deg | fast | 70.4 to 81.0 deg |
| bias start-up from enable and from a supply ramp | at most 50 us | 11.1 us | slow | 8.9 to 11.1 us |
| output noise 95 to 105 kHz (stretch) | at most 150 uVrms | 204 uVrms, missed | typical | |
| devices above the 3.3 V rating (stretch, en low / high) | none | 136 / 71, missed | fast | |
| f0, five mismatch samples | 98 to 102 kHz | 99.34 kHz | sample 2 | 99.34 to 100.54 kHz |
| bandwidth, five mismatch samples | 8.5 to 11.5 kHz | 9.84 kHz | sample 1 | 9.84 to 10.17 kHz |
| gain at f0, five mismatch samples | -1 to +1 dB | -0.85 dB | sample 3 | -0.85 to -0.42 dB |
| THD, five mismatch samples | at most -46 dBc | -65.7 dBc | sample 5 | -74.3 to -65.7 dBc |
| wake-up, five mismatch samples | at most 600 us | 335 us | sample 3 | 243 to 335 us |
| OTA output common mode after a supply ramp (own row) | at most 20 mV from vcm | 3.8 mV | fast | 1.8 to 3.8 mV |
| model f0 against transistors | -1 to +1% | not run | | |

The wake-up figure jumps by up to about 70 us between runs that differ little (243 to 335 us in the five
samples). The envelope undershoots by about 1.5% after its overshoot, and whether that undershoot leaves the
1% band decides whether the last exit from the band is early or late. The smallest margin is the
gain at f0 in mismatch sample 3, 0.15 dB. The model row (f0 of the Verilog-A model against the
transistors) is not run yet, because the model is not built. signoff/pending lists it with every other open
item, and CI prints that list. doc/crossings.rst gives each block at the crossings of the ranges.

## Use

You need ngspice, xschem, Magic, netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
python3 with venv, and the `signoff` command. signoff is the project's sign-off tool and is required: only a run whose last line
reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

```
make core                    # draws the resonator into build/layout/resonator.gds
make drc lvs pex             # signoff's DRC, LVS and extraction of the drawn resonator
make tt                      # netlist, then the whole filter at typical: f0, bandwidth, peak gain, wake-up
make test                    # tests of the Python measurements, the benches and the netlisted cells
make trim CORNER=ss_3v0_0    # best tune code at one corner, at that corner's own temperature
make stress                  # devices above the kit's 3.3 V rating at fast, 3.6 V, 70 C
make crossings               # each block's shortest bench at the crossings of the ranges (by hand, long)
make signoff                 # the whole sign-off, as CI runs it
make picture                 # doc/resonator_layout.png from the drawn resonator
```

The sign-off takes about 23 minutes on 8 cores. `make tt` takes about five minutes, `make trim` about two, `make stress` about three and `make test` a few
seconds. `.ci/run` installs what it needs, builds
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

## Device rating

The SG13G2 Process Specification (sections 2.4 and 2.5) rates the hv NMOS (L of 0.6 um or more) and hv PMOS
(L of 0.5 um or more) for a VGS of at most 3.3 V at 27 C, and the model file's header gives 3.3 V
drain-source. The specification's supply reaches 3.6 V, so RISBI does not meet that rating at the top of its
supply range. The stress bench (`make stress`) counts the devices with more than 3.3 V between any two of
gate, source and drain at fast, 3.6 V, 70 C, at codes 0 and 63:

| State | Devices above 3.3 V | Worst |
|---|---|---|
| en low (power-down) | 136 of 670 | 3.60 V |
| en high, settled | 71 of 670 | 3.60 V |

In the first schematic these were 353 and 37 of 518. Power-down no longer puts the whole supply across the
DAC's tap tree, and the start-up branch holds it across one device instead of ten. What remains is logic driven from the rails (pdctl, the DAC's code
gates and the resonators' reset drivers) and the switches and sources that hold nodes at vss or vdd when off
(in the OTAs, the bias, the buffer and the reset switches). Each of these sees the whole supply by design, and
only an internal rail at or below 3.3 V would remove it. The rail-driven devices use at least the rated
lengths. This is an open item (`overstress` in signoff/pending), and the two stretch rows overstress_off
and overstress_on print the counts at every sign-off run.

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | xschem leaf cells: ota, mrc_r1 to mrc_r20, resonator, bias, dac, vbuf, pdctl (dac and vbuf are drawn by cells/draw.py) |
| layout/ | resonator.tcl, the Magic script that draws the resonator, the EXTBlock step that follows it, and the script of the layout picture |
| spice/ | risbi.spice, the hand-written top level with its estimated wire loads |
| benches/ | ngspice decks and Python command benches, one per bench in signoff/risbi.toml, and crossings.toml with the crossing corners for `make crossings` |
| risbi/ | raw-file reader, measurements, ngspice runner, the whole-filter testbench and the stress count |
| tests/ | tests of the measurements, benches and cells, their synthetic cases in tests/cases/, the measurement slips in tests/slips/ and the planted circuit and layout faults in tests/faults/ |
| signoff/ | the locked limits, the sign-off configurations of the filter (risbi.toml) and of the drawn resonator (resonator.toml), and the pending list |
| doc/ | error budget, design review, crossings, the resonator layout and design failures |
