* RISBI top level: three resonators, seven MOS resistors, bias, tuning DAC and control

.subckt risbi vdd vss en code0 code1 code2 code3 code4 code5 inp inn outp outn vcm

* control and bias
xpdctl vdd vss en pbias enb rstb pdctl
xbias vdd vss en enb pbias vcm vc2 bias
xdac vdd vss en enb pbias vc2 code0 code1 code2 code3 code4 code5 vtap dac
xvbuf vdd vss en enb pbias vtap vc1 vbuf

* resonators, x1 to x3
xres1 vdd vss en enb rstb pbias vcm vc1 vc2 sum1p sum1n x1p x1n resonator
xres2 vdd vss en enb rstb pbias vcm vc1 vc2 sum2p sum2n x2p x2n resonator
xres3 vdd vss en enb rstb pbias vcm vc1 vc2 sum3p sum3n outp outn resonator

* input, damping and coupling resistors; a crossed a side is a negative weight
xrin inp inn sum1p sum1n vc1 vc2 vss mrc_r5
xrd1 x1n x1p sum1p sum1n vc1 vc2 vss mrc_r10
xr21 x2n x2p sum1p sum1n vc1 vc2 vss mrc_r10
xr12 x1p x1n sum2p sum2n vc1 vc2 vss mrc_r20
xr32 outn outp sum2p sum2n vc1 vc2 vss mrc_r20
xr23 x2p x2n sum3p sum3n vc1 vc2 vss mrc_r10
xrd3 outn outp sum3p sum3n vc1 vc2 vss mrc_r10

* estimated wire loads
* The control and bias nets run the length of the resonator row (about 1 mm of Metal2).
xwvc1 vc1 vss cparasitic c=400f
xwvc2 vc2 vss cparasitic c=400f
xwvcm vcm vss cparasitic c=300f
xwpb pbias vss cparasitic c=200f
xwen enb vss cparasitic c=200f
xwrst rstb vss cparasitic c=200f
xwtap vtap vss cparasitic c=50f
* The pins run about 200 um from their pads to the DAC and pdctl.
xwenpin en vss cparasitic c=50f
xwc0 code0 vss cparasitic c=50f
xwc1 code1 vss cparasitic c=50f
xwc2 code2 vss cparasitic c=50f
xwc3 code3 vss cparasitic c=50f
xwc4 code4 vss cparasitic c=50f
xwc5 code5 vss cparasitic c=50f
* Coupling wires between resonators are about 300 um each.
xws1p sum1p vss cparasitic c=50f
xws1n sum1n vss cparasitic c=50f
xws2p sum2p vss cparasitic c=50f
xws2n sum2n vss cparasitic c=50f
xws3p sum3p vss cparasitic c=50f
xws3n sum3n vss cparasitic c=50f
xwx1p x1p vss cparasitic c=100f
xwx1n x1n vss cparasitic c=100f
xwx2p x2p vss cparasitic c=100f
xwx2n x2n vss cparasitic c=100f
xwx3p outp vss cparasitic c=100f
xwx3n outn vss cparasitic c=100f
.ends risbi
