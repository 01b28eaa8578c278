# RISBI

RISBI is a tunable sixth-order Butterworth bandpass filter in MOSFET-C form on IHP SG13G2. It is centred on
100 kHz with a 10 kHz bandwidth and selects the carrier in the bioimpedance channel of a wearable patch, ahead
of the demodulator. It runs from one 3.0 to 3.6 V supply over 0 to 70 C, wakes from power-down in a few
hundred microseconds and draws a few nanoamperes while it is off. A 6-bit pin code trims f0, and the bias
makes every MOS resistor track 1/Rb, so at typical, slow and fast f0 holds over temperature after one trim.

## Quick start

```
make tt      # netlists, the resonator's layout, then trim and wake-up at typical on its extracted netlist
make test    # tests of the measurements, the benches and the netlisted cells
```

Both need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and the tools listed under Use, and run
with an empty HOME. make stops with a message that names PDK_ROOT when the kit is not under it. `make tt`
takes about nine and a half minutes on a clean clone (562 s at a425951) and ends with a line such as
`tt_3v3_27, code 26: f0 99.33 kHz, ...; resonator extracted from its layout (...)`, which names the netlist
that it ran. The sign-off is `make signoff`, which
runs the project's sign-off tool `signoff` on both configurations; only a run whose last line reads
`SIGNOFF PASS` is signed off. `make signoff J=4` caps it at four cores.

## Design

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
three coupled resonators of two integrators each (R0 = 32.7 kohm, C = 48.8 pF of thirty-six MIM units, at
typical; the input resistor is 5.14 R0). Every resistor is Czarnul's
cross-coupled four-transistor MOS resistor, whose conductance is set by VC1 - VC2. The DAC sets VC1 - VC2
through the buffer, and the bias gives vc2 and the common mode vcm. An rppd resistor in series with each
integrating capacitor cancels the OTAs' excess phase. doc/error_budget.rst explains the budgets and
doc/design_review.rst the faults found in the plan and how each is covered.

## Results

The results are signoff's, the project's sign-off tool: `signoff run signoff/resonator.toml` and `signoff run
signoff/risbi.toml`, and only a run whose last line reads `SIGNOFF PASS` is signed off. The figures below
come from `.ci/run` on a clean clone of commit 658dcf8 on this machine with an empty HOME, which ended in
SIGNOFF PASS for both configurations in 28 min 21 s (spec check 1535 s, faults 3 of 3 in 116 s, and the
resonator's fault 1 of 1). doc/records/rows.csv holds every row at every corner and sample of that run, with
the number of ngspice runs behind each value that needed the finer time grid. None did in that run, and no
run needs a retry with other tolerances, since there is none.

The resonator is drawn in Magic (doc/layout.rst) and the filter uses it three times. Every whole-filter
figure below simulates the resonator's extracted netlist, capacitance only, with the bias, DAC, buffer,
control and the MOS resistors between the resonators as schematics. The ota and bias rows are block
benches on the schematics, and the vbuf rows run the buffer in the whole filter. signoff's own table marks
every row "on the schematic", because the other blocks have no layout; each run's cell netlist shows the
extracted resonator. The model rows compare the Verilog-A
model with the same transistor filter. Each bench finds its own best code. The benches drive the input through
1 kohm per side with its common mode at vcm + 50 mV, and load each output with 1 pF. Bench lowcm takes the
other end of the input range, vcm - 50 mV, through 1 kohm and from 1 ohm, and bench lowtone runs the wake-up
with the tone from vcm - 50 mV and 1 ohm. Typical is tt at 3.3 V
and 27 C, slow is ss at 3.0 V and 0 C with the resistors and capacitors at wcs, and fast is ff at 3.6 V and
70 C with them at bcs. The range rows also run each corner at 0 and 70 C, and the mismatch samples run at
typical with fixed seeds (the range_top_mismatch row at slow). The capacitors added to the buffer and to pdctl
changed the netlists, and the samples are other parts than those of earlier runs.

![Resonator layout](doc/resonator_layout.png)

The drawn resonator is 530.9 um by 1057.2 um (561,300 um2) and carries 10.15 pF of extracted wiring
capacitance. Its P and N halves are drawn as mirror images. In `signoff run signoff/resonator.toml` it passes
signoff's DRC and LVS, and its own row, the integrators' excess phase at Q = 10, reads +0.066, +0.124 and
-0.029 deg at typical, slow and fast (limits -0.06 to +0.15 deg). The table below and those figures are the
CI run of 658dcf8.

| Row | Limit | Worst | Where | Range of all runs |
|---|---|---|---|---|
| f0, best code | 98 to 102 kHz | 99.33 kHz | typical | 99.33 to 100.33 kHz |
| -3 dB bandwidth, best code | 8.5 to 11.5 kHz | 9.93 kHz | fast | 9.93 to 10.04 kHz |
| gain at f0, best code | -1 to +1 dB | -0.95 dB | fast | -0.95 to 0.16 dB |
| the same, input at vcm - 50 mV through 1 kohm (own row) | -1 to +1 dB | 0.80 dB | slow | -0.71 to 0.80 dB |
| the same, input at vcm - 50 mV from 1 ohm (own row) | -1 to +1 dB | 0.96 dB | slow | -0.54 to 0.96 dB |
| THD, 300 mVpp at 100 kHz | at most -46 dBc | -74.6 dBc | slow | -81.0 to -74.6 dBc |
| wake-up, enable to 1% envelope | at most 600 us (stretch 400 us) | 343 us | slow | 248 to 343 us |
| active supply current | at most 500 uA at typical | 408.6 uA | typical |  |
| power-down current | at most 200 nA at fast, 3.6 V, 70 C | 2.37 nA | fast |  |
| f0 at code 0, at 0 and 70 C | at most 98 kHz | 83.3 kHz | fast, 70 C | 49.9 to 83.3 kHz |
| f0 at code 63, at 0 and 70 C | at least 102 kHz | 116.5 kHz | slow, 70 C | 116.5 to 194.5 kHz |
| f0 at code 63, slow, ten samples, mean less 3 sigma (own row) | at least 102 kHz | 111.7 kHz | slow, 70 C | 111.7 to 128.0 kHz |
| f0 at 0, 27 and 70 C with the code trimmed at 27 C, least (own row) | at least 98 kHz | 98.56 kHz | typical | 98.56 to 99.23 kHz |
| the same, largest (own row) | at most 102 kHz | 100.36 kHz | fast | 99.33 to 100.36 kHz |
| the same, least, five mismatch samples (own row) | at least 98 kHz | 98.31 kHz | typical, sample 5 | 98.31 to 99.58 kHz |
| the same, largest, five mismatch samples (own row) | at most 102 kHz | 100.31 kHz | typical, sample 3 | 99.36 to 100.31 kHz |
| tone gain after wake-up, typical | -1 to +1 dB | -0.31 dB | typical |  |
| tone gain after wake-up, every corner | -1 to +1 dB | -0.99 dB | fast | -0.99 to 0.18 dB |
| the same, input at vcm - 50 mV from 1 ohm (own row) | -1 to +1 dB | 0.99 dB | slow | -0.58 to 0.99 dB |
| OTA phase margin in its integrator (schematic) | at least 55 deg | 93.0 deg | fast | 93.0 to 96.6 deg |
| OTA common-mode loop phase margin (schematic) | at least 45 deg | 52.3 deg | typical | 52.3 to 53.2 deg |
| OTA sense devices in triode, VDSAT - VSD (own row, schematic) | at least 30 mV | 0.094 V | slow | 0.094 to 0.249 V |
| OTA output common-mode offset, ten samples (own row, schematic) | within +/-30 mV | -15.5 mV | typical, sample 6 | -15.5 to 6.8 mV |
| VC1 buffer phase margin in the filter, codes 0 and 63 and the trimmed code | at least 55 deg | 63.5 deg | fast | 63.5 to 73.6 deg |
| the same at the trimmed code (own row) | at least 55 deg | 63.9 deg | fast | 63.9 to 73.7 deg |
| bias start-up from enable and from a supply ramp (schematic) | at most 50 us | 11.1 us | slow | 8.9 to 11.1 us |
| output noise 95 to 105 kHz (stretch) | at most 150 uVrms | 138.5 uVrms | typical |  |
| supply to differential output, 100 kHz, inputs at rest (own row) | at least 60 dB down | 84.8 dB | slow | 84.8 to 85.6 dB |
| vcm and vc2 together to differential output, 100 kHz (own row) | at least 60 dB down | 68.4 dB | fast | 68.4 to 69.2 dB |
| output phase change from 30 to 300 mVpp (own stretch row) | within +/-1 deg | -5.52 deg, missed | slow | -5.52 to -3.40 deg |
| devices above the 3.3 V rating, en low, over the transient (stretch) | none | 353 MOS, missed | fast | 164 to 353 MOS |
| devices above the 3.3 V rating, en high, over the transient (stretch) | none | 659 MOS, missed | fast | 391 to 659 MOS |
| f0, five mismatch samples | 98 to 102 kHz | 99.36 kHz | typical, sample 5 | 99.36 to 100.31 kHz |
| bandwidth, five mismatch samples | 8.5 to 11.5 kHz | 9.83 kHz | typical, sample 3 | 9.83 to 10.14 kHz |
| gain at f0, five mismatch samples | -1 to +1 dB | -0.70 dB | typical, sample 3 | -0.70 to -0.26 dB |
| THD, five mismatch samples | at most -46 dBc | -71.4 dBc | typical, sample 2 | -76.1 to -71.4 dBc |
| wake-up, five mismatch samples | at most 600 us | 341 us | typical, sample 3 | 245 to 341 us |
| OTA output common mode after a supply ramp (own row) | at most 20 mV from vcm | 1.8 mV | fast | 0.9 to 1.8 mV |
| model f0 against transistors, trimmed code | -1 to +1% | -0.060% | fast | -0.060 to 0.012% |
| model f0 error, codes 0, 31, 63 at 0, 27, 70 C (own row) | -1 to +1% | -0.059% | fast | -0.059 to -0.034% |
| model bandwidth error, same points (own row) | -2 to +2% | -0.097% | fast | -0.097 to -0.071% |
| model gain error at f0, same points (own row) | -0.2 to +0.2 dB | 0.031 dB | fast | 0.030 to 0.031 dB |

At typical, slow and fast a part is trimmed once at 27 C and keeps its code. With Rb as rppd in series with a
4.2% share of rsil, the held bench gives 98.56 / 99.33 / 98.88 kHz at 0 / 27 / 70 C at typical (code 26),
99.88 / 100.21 / 99.10 kHz at slow (code 46) and 99.23 / 100.36 / 100.33 kHz at fast (code 10), in the same
CI run (doc/error_budget.rst, "f0 over temperature with the trimmed code"). That does not hold at every
crossing of the ranges. With slow transistors and bcs passives at 3.0 V, f0 at a held code falls as the die
heats and leaves the +/-2% window by 70 C, so such a part must be trimmed at the temperature and supply that
it runs at.

The two rejection rows guard the mirrored wiring of the drawn resonator. On the schematic, whose P and N
halves are identical, the same bench gave 224, 228 and 214 dB for the supply and 212, 206 and 212 dB for vcm
with vc2 at typical, slow and fast (`signoff sim signoff/risbi.toml reject --schematic`, run by hand at commit
eac25b6, with Rz at 10.5 um; not rerun since), so the 85 and 68 dB above are what the drawn wiring leaves. The
planted fault layout_sum_mirror, which runs one summing track beside the supply on one side only, brings the
supply row under 60 dB and is caught; with the three planted faults of signoff/risbi.toml and the one of
signoff/resonator.toml, four of four are caught in the same CI run.

In that run the smallest margins are the 300 mVpp tone after wake-up at the two ends of the input range, 0.011
dB at slow with the input at vcm - 50 mV from 1 ohm (+0.989 dB) and 0.012 dB at fast with vcm + 50 mV through
1 kohm (-0.988 dB), then the gain at f0 at slow from 1 ohm, 0.043 dB. The wake and lowtone benches run on a
25 ns step, where halving it moves the tone gain by 0.0002 dB. The input resistor is set to balance those two
ends (doc/error_budget.rst, "Gain at f0"), and that leaves no room for mismatch there: no row holds the gain
with mismatch at slow or fast, and five mismatch samples of the tone, run by hand on the circuit of 658dcf8
with the sign-off's seeds, give -1.23 to -0.98 dB at fast (four of five under -1 dB) and +0.44 to +1.02 dB
at slow (one over +1 dB). This is listed in signoff/pending as gain-mismatch-corners. The wake-up figure jumps by
tens of microseconds between runs that differ little: the envelope undershoots by about 1.5% after its
overshoot, and whether that undershoot leaves the 1% band decides whether the last exit from the band is early
or late.
signoff/pending lists every open item, and CI prints that list. doc/crossings.rst gives each block at the
crossings of the ranges, on the schematic.

## Behavioural model

model/risbi.va is a Verilog-A model of the filter for system simulation, compiled by OpenVAF and loaded into
ngspice with `pre_osdi`. It holds the three resonators of two integrators each, every integrator with its
OTA's DC gain, poles and output limit and the Rz lead, and the MOS resistors' conductance against VC1 - VC2
and against the signal across them, whose odd terms make f0 fall as the amplitude grows. The code is a
parameter, and the DAC's line and the bias's vcm set the control voltage and common mode. It has no supply,
enable or power-down. doc/model.rst gives its equations and how each parameter is fitted.

The model bench (benches/model.py) fits every parameter from block runs at the corner's process and supply at
0, 27 and 70 C (the OTA over 60 to 150 kHz with its drawn wiring, the MOS resistor cells, the bias with the DAC
and buffer, and the kit's passives), and the model runs at ngspice's temperature. Only the wiring capacitance
of the integrators is set against the drawn resonator, from its f0 at code 31 and 27 C. The bench compares the
model with the transistor filter at codes 0, 31 and 63 and at 0, 27 and 70 C. From `make record-model` at
commit 76e4dc7 (doc/records/model_points.csv) the worst errors over those 27 points are -0.059% in f0, -0.098%
in bandwidth and +0.030 dB in gain at f0, all at fast, against the 1%, 2% and 0.2 dB of rows model_f0_span,
model_bw_span and model_gain_span. doc/model.rst gives the range where the model holds.

```
make model
```

prints the comparison at typical, and `make thd-sweep` records THD and output phase against amplitude and
frequency on the model at every corner, checked against transistor tones at 30, 300 and 1000 mVpp.
From 30 to 300 mVpp the transistor filter's output phase falls by 5.03, 6.08 and 3.72 deg at typical, slow
and fast (the model's by 5.19, 6.40 and 2.97 deg; `make thd-sweep` at commit 76e4dc7). In the model this
comes from the MOS resistors' odd terms, which lower f0 as the amplitude grows; the stretch row
phase_amplitude asks for at most 1 deg and is missed (doc/error_budget.rst, section "Phase against
amplitude"). The model's THD does not reach -46 dBc up to the 2 Vpp that its fit covers, so the top of the
dynamic range is 1 dB of gain compression, at 1.02 to 1.43 Vpp. That gives 67.5 to 68.7 dB over the output
noise from 95 to 105 kHz (doc/records/thd_summary.csv, same run).

## Logic

RISBI has no synthesised logic. Its only control logic, the enable and reset sequencing in pdctl and the
DAC's code gates, is drawn at transistor level in xschem and simulated with the filter in every whole-filter
bench. There is so no RTL, no OpenROAD flow, no logic bench and no logic fault, and the specification's
requirements on synthesised logic have nothing to apply to.

## Use

You need ngspice, xschem, OpenVAF, Magic, netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
python3 with venv, and the `signoff` command. signoff is the project's sign-off tool and is required: only a run whose last line
reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

```
make core                    # draws the resonator into build/layout/resonator.gds
make drc lvs pex             # signoff's DRC, LVS and extraction of the drawn resonator
make symmetry                # P/N balance of the resonator's extracted wiring
make tt                      # the whole filter at typical on the extracted resonator: code, f0, bandwidth, wake-up
make test                    # tests of the Python measurements, the benches and the netlisted cells
make trim CORNER=ss_3v0_0    # best tune code at one corner, at that corner's own temperature
make stress                  # devices above the kit's 3.3 V rating over the transient at fast, 3.6 V, 70 C
make crossings               # each block's shortest bench at the crossings of the ranges (by hand, long)
make signoff                 # the whole sign-off, as CI runs it (J=4 caps signoff at four cores)
make picture                 # doc/resonator_layout.png from the drawn resonator
make model                   # the Verilog-A model fitted at typical, against the transistor filter
make thd-sweep               # THD and phase on the model at every corner, into doc/records (make -j3 for speed)
make records                 # every recorded run in doc/records (long)
make datasheet               # doc/datasheet.rst and doc/plots from doc/records
```

The sign-off of the filter takes about 28 minutes on 8 cores (CI run of 658dcf8), and that of the resonator under a minute.
`make core drc lvs pex` takes about half a minute, `make tt` about nine minutes once built, `make trim` about two,
`make stress` about three and `make test` a few seconds. `.ci/run` installs what it needs, builds everything
from source in `build/` (netlists and the resonator's layout), runs `make test`, then `signoff run` on
signoff/resonator.toml and signoff/risbi.toml, and prints signoff/pending.

## Datasheet and records

`make datasheet` writes doc/datasheet.rst and its plots in doc/plots from the recorded runs in doc/records,
and runs no simulation. When a record is missing it stops, names each missing file with the target that
makes it, and writes nothing. A record is a small CSV file. Its header lines (`# key: value`) give what it
holds, its source (extracted, schematic or model), the netlist of each cell, the run folder with the run's
command, commit and date, and the command, commit and date of the record itself. Then come a header row and
the data.

| Record | Made by | From |
|---|---|---|
| ac_CORNER.csv | `make record-response` | trim at each corner's own temperature: the AC response at the chosen code |
| f0_code.csv | `make record-f0` | trim at each corner at 0, 27 and 70 C: f0 at every code it simulated |
| wake_tt_3v3_27.csv | `make record-wake` | wake at typical: the envelope, and the ideal filter's from the release of rstb |
| noise_tt_3v3_27.csv | `make record-noise` | noise at typical: the output density and its device groups |
| stress_ff_3v6_70.csv | `make record-stress` | stress at fast: the devices above 3.3 V by cell |
| rows.csv | `make record-rows REPORT=build/signoff/risbi/report.json` | a whole sign-off run: every row at every corner |
| model_fit.csv, model_f0_code.csv | `make record-model` | model at each corner: the fitted parameters and the model's f0 against code |
| thd_CORNER.csv, thd_freq_CORNER.csv, thd_summary.csv | `make thd-sweep` | thd at each corner: THD and phase on the model against amplitude and frequency, the transistor tones, the dynamic range |

Each `record-` target makes its runs first, in build/signoff/record-BENCH-CORNER (with -TEMP for trim),
unless the folder already holds a run.txt. Delete the folder to run it again. `make records` makes every
record and takes about an hour. The run's commit carries `+dirty` when a tracked file
differed from it as the run started, so commit before a run that is to be recorded. rows.csv reads the
report.json of a whole sign-off run and the spec/values.csv beside it.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | vss is the substrate |
| en | input | 3.3 V CMOS | high runs the filter, low powers it down |
| code0 to code5 | input | 3.3 V CMOS | tune code, code5 the MSB, a higher code gives a higher f0; static during a burst |
| inp, inn | input | common mode vcm +/- 50 mV | 300 mVpp differential nominal, source at most 1 kohm per side |
| outp, outn | output | common mode at vcm | load at most 1 pF per side |
| vcm | output | about 0.8 V | common-mode reference for the stage ahead, gates only |

Each input pin drives two devices of the input cell, one gated by VC1 and one by VC2, which lead to opposite
summing nodes, so the pin sees the sum of their conductances rather than the differential G. Its input resistance per side is therefore well
below 5 R0, and a 1 kohm source costs more than that ratio suggests: against 1 ohm it lowers the gain at f0 by
0.16 dB at typical and slow and 0.17 dB at fast (bench lowcm, input at vcm - 50 mV, CI run of 658dcf8). The
gain at f0 also falls as the input common mode rises, by 0.48, 0.64 and 0.24 dB from vcm - 50 mV to
vcm + 50 mV at typical, slow and fast (benches lowcm and trim, both through 1 kohm). The 300 mVpp tone sits
0.02 to 0.03 dB above the gain at f0 at slow and 0.04 dB below it at fast. The gain rows cover both ends of the
common-mode range, from 1 kohm and from 1 ohm, and the tone rows the end nearer each limit (vcm + 50 mV
through 1 kohm, vcm - 50 mV from 1 ohm), with 1 pF on each output, and hold with the margins given under
Results. No run has a load under 1 pF, and a larger source costs more and is not covered.

## Device rating

The SG13G2 Process Specification (sections 2.4 and 2.5) rates the hv NMOS (L of 0.6 um or more) and hv PMOS
(L of 0.5 um or more) for a VGS of at most 3.3 V at 27 C, and the model file's header gives 3.3 V
drain-source. The specification's supply reaches 3.6 V, so RISBI does not meet that rating at the top of its
supply range. The stress bench (`make stress`) runs one transient at each of codes 0 and 63: standby from the
power-down operating point, the enable edge, the settled filter with a 300 mVpp tone, and the disable edge. It
counts the devices with more than 3.3 V between any two of gate, source and drain, or between gate and bulk
while the channel is off (gate less than 0.75 V beyond the source), at the worst point of each part. The drawn
resonators are extracted, so each of their fingers counts as a device. At fast, 3.6 V, 70 C
(doc/records/stress_ff_3v6_70.csv, `make record-stress`):

| State | Devices above 3.3 V | Gate-source | Gate-drain | Drain-source | Gate-bulk, off | Worst |
|---|---|---|---|---|---|---|
| standby | 350 of 874 | 142 | 177 | 82 | 164 | 3.60 V |
| enable edge | 659 | 590 | 611 | 157 | 164 | 3.81 V |
| settled | 101 | 66 | 98 | 72 | 0 | 3.60 V |
| disable edge | 315 | 164 | 183 | 144 | 128 | 3.93 V |

Row overstress_off counts the en-low states (standby and the disable edge, 353) and overstress_on the en-high
states (the enable edge and the settled filter, 659). At typical, 3.3 V, the same bench counts 164 and 391,
mostly nodes kicked a few tens of millivolts past a rail on an edge (the CI run of 658dcf8). Before the
code gates were redrawn the same bench counted 134 and 375 at typical and 323 and 629 at fast (commit
1042b74); the new gates and enable stage add 30 rail-driven devices, each of which sees the whole supply at
fast, and the kick of the old NOR's floating node (3.79 V) is gone.
Before the stress bench read the whole transient, it read only the end of an en-low and an en-high record
and found 328 and 71 at fast.

What remains is logic driven from the rails (pdctl, the DAC's code gates and enable stage, and the
resonators' reset drivers), the switches and sources that hold nodes at a rail when off (in the OTAs, the
bias, the buffer and the reset switches), the nodes that the edges kick past the rails, and the OTAs' tail
and first-stage outputs, which only leakage holds in power-down (no switch already in the OTA reaches them).
Each rail-driven device sees the whole supply by design, and only an internal rail at or below 3.3 V removes
that. This is an open item (`overstress` in signoff/pending), and the two stretch rows overstress_off and
overstress_on print the counts at every sign-off run.

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | xschem cells: ota, mrc_r1 to mrc_r20, resonator, bias, vbuf, pdctl, and dac with its string unit (dac_unit), tree switch (dac_mux) and code gate (dac_nor) |
| layout/ | resonator.tcl, the Magic script that draws the resonator, the EXTBlock step that follows it, and the script of the layout picture |
| spice/ | risbi.spice, the hand-written top level with its estimated wire loads |
| model/ | risbi.va, the Verilog-A model, with the single resonator that its fit calibrates against |
| benches/ | ngspice decks and Python command benches, one per bench in signoff/risbi.toml, and crossings.toml with the crossing corners for `make crossings` |
| risbi/ | raw-file reader, measurements, ngspice runner, the whole-filter testbench, the stress count, the model's fit and runs, the records and the datasheet builder |
| tests/ | tests of the measurements, benches and cells, their synthetic cases in tests/cases/, the measurement slips in tests/slips/ and the planted circuit and layout faults in tests/faults/ |
| signoff/ | the locked limits, the sign-off configurations of the filter (risbi.toml) and of the drawn resonator (resonator.toml), and the pending list |
| doc/ | error budget, design review, crossings, the resonator layout, the model, design failures, the datasheet with its plots and records |
