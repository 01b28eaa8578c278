Resonator layout
================

The resonator is the one drawn block of RISBI. The filter uses it three times, and the whole-filter benches
simulate its extracted netlist with the rest of the filter as schematic. layout/resonator.tcl draws it in
Magic with the kit's own device generators (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim) and paints the
wiring between them. `make core` writes build/layout/resonator.gds, and `make drc lvs pex` run signoff's DRC,
LVS and extraction on it through signoff/resonator.toml.

.. image:: resonator_layout.png

The cell is 530.9 um wide and 1057.2 um tall (561,300 um2, the area that signoff's lvs check reports). The
capacitor array with its dummy ring takes about 40% of it.

Floorplan
---------

The whole cell is drawn about one vertical axis (x = 0), with the P half of every integrator on the left and
the N half on the right. From top to bottom it holds:

* OTA x1, upside down, so that its pins face the array;
* integrator 1's channel and parts: its reset switches, its Rz leads R1 and R2, and the MOS resistor x4 that
  feeds it;
* the capacitor array;
* integrator 2's parts (reset switches, R3 and R4, x3) and channel;
* OTA x2, upright.

The lower integrator is the upper one reflected about the array's centre line, with its own nets, so the
script draws one integrator and one half of it. The N half is the same code with x negated and the P and N
names swapped, and every device is flipped with it. For example R1 (sump to zxp) sits left of the axis and R2
(sumn to zxn) is its mirror image on the right.

Each integrator's channel has one metal4 level per net. A P/N level carries the P net's line on the left and
the N net's line on the right, at the same height and over the same length. Supply, bias and control lines
(vdd, vss, pbias, vcm, en, enb, vc1, vc2, rst, and rstb at integrator 1) run across the whole width, and
reach the other integrator through metal3 buses that run down both sides of the cell, one per net and side. The array's dummy
frame goes to vss on both sides too.

Some devices join a P net to an N net: the reset switches (sump to xn) and one pair of each MOS resistor (for
x4, M1 from yn to sump and M2 from yp to sumn). These are placed as mirror pairs just off the axis, with the
crossed terminal inwards. The inner terminal goes up to a crossing level of its own half, crosses the axis on
metal4 and climbs to its net on the other side. The two routes of a pair have the same lengths and layers, and
cross each other once. An exact mirror image of two routes that change sides cannot be drawn, so these
crossings, and the like ones in the array's lowest channel, are where the halves differ.

The reset inverter is the one part without a partner. It sits outside the left side buses, more than 30 um
from any P or N line.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Part
     - How it is drawn
   * - integrating capacitors
     - Each capacitor is 36 units of 30 um, the largest that the kit's MIM generator draws. The 144 units form
       a 12 by 12 array. The left half runs the cycle C1 C3 C2 C4 along its diagonals and the right half is its
       mirror image with C1 and C2, and C3 and C4, exchanged. Each capacitor has its centroid at the array's
       centre, and every row and column holds three units of each. A ring of thin dummy MIMs with both plates
       on vss surrounds the array. The bottom plates (metal5) are on the OTA outputs and the top plates on the
       Rz side.
   * - capacitor wiring
     - Below each row a channel carries one metal4 track per net in each half, xp xn zxp zxn zyp zyn yp yn
       from the top on the left and the mirror order on the right. Each half's tracks join metal3 trunks on its
       own side. The lowest channel alone runs across the axis and joins the halves, each P/N pair of tracks
       changing places there.
   * - OTA
     - Unchanged in placement. A P track and its N partner share one level wherever each stays on its own
       side, and every other track is drawn as far to the left as to the right. Partner spines run over the
       same height, and the input spines are the outermost.
   * - MOS resistors
     - The straight pair of each resistor (x3: M1 and M2, x4: M3 and M4) as mirror images 47 um out, the
       crossed pair as mirror images next to the axis, inside a ptap ring shared with the reset switches.
   * - Rz, reset switches
     - In mirror pairs, Rz outermost and the switches next to the axis.

Balance
-------

layout/symmetry.py reads the extracted netlist and lists, for each P/N pair, its capacitance to every other
net on the P side and on the N side. For another pair it compares the P net with the matching N net (sump to
yp against sumn to yn). `make symmetry` extracts and runs it. The largest differences are below.

.. list-table:: `make symmetry` (extracted), at the commit that mirrored the layout
   :header-rows: 1

   * - Pair
     - Largest difference to a supply, bias or control line
     - Largest difference to any net
   * - sump/sumn, ysump/ysumn
     - +0.26 fF (vss, of 11.7 fF)
     - -0.49 fF (the OTA's ar node)
   * - zxp/zxn, zyp/zyn
     - +0.08 fF (vss, of 156 fF)
     - +0.08 fF (vss)
   * - xp/xn, yp/yn
     - +0.27 fF (en), -0.26 fF (enb)
     - +4.2 fF (the OTA's ncm node, against dr on the N side)

What remains is inside the OTA, whose common-mode circuit has nodes without partners at mirrored places
(ncm and dr, as and ar, en and enb). On the earlier floorplan at the present sizes (commit 66c3afa), the same
script showed sump with 20.7 fF more to vcm than sumn, and sumn with 11.6 fF more to vdd than sump.

The rejection bench (`signoff sim signoff/risbi.toml reject --corner tt_3v3_27 --samples 0`, with this
extracted resonator) puts the supply 85.1 dB and vcm with vc2 68.8 dB below at the differential output
(limits 60 dB).

tests/faults/layout_sum_mirror.patch moves sump of integrator 1 to the level beside vdd on the P half only
and runs it on to the left edge of the channel. It still passes DRC and LVS, symmetry.py then shows sump
with 17.4 fF more to vdd than sumn, and the same rejection bench gives 46.4 dB for the supply and 44.1 dB
for vcm with vc2.

Extraction
----------

signoff extracts capacitance only (parasitics = "c"), because the integrators' wires carry almost no current.
The extracted resonator holds 10.15 pF of wiring capacitance. The largest terms are the tracks and trunks of
the array: about 560 fF between the two nets of each lead or output pair, 360 fF between each capacitor's two nets, which
adds to that capacitor, and 316 fF between the two integrators' lead nodes (zxp to zyn). Couplings from one
integrator's output to the other integrator's lead or summing node are at most 8.9 fF (xp to zyn).

The resonator's own row (bench resonator, signoff/resonator.toml) damps one resonator to Q = 10 with exact
bench resistors and reads the integrators' excess phase from its peak gain, which is 0 dB for ideal
integrators. Its limits of -0.06 to +0.15 deg come from the gain budget: the whole filter's gain at f0 moves by
about 6 dB per degree, and its other terms already take -0.35 to -0.39 dB. The bench feeds pbias, vcm and vc2
at the bias cell's own values at each corner, which are corner parameters in signoff/resonator.toml, because
the bias cell is not drawn. tests/test_fixtures.py simulates the bias cell at the three corners and fails if
any of them is more than 3 mV away.

.. list-table:: Bench resonator, `signoff run signoff/resonator.toml` (extracted) and `signoff sim
   signoff/resonator.toml resonator --corner C --schematic`, at the commit that mirrored the layout
   :header-rows: 1

   * - Corner
     - Excess phase, schematic (deg)
     - Excess phase, extracted (deg)
     - Peak, schematic (kHz)
     - Peak, extracted (kHz)
   * - typical
     - +0.057
     - +0.066
     - 99.74
     - 99.05
   * - slow
     - +0.113
     - +0.124
     - 93.39
     - 92.80
   * - fast
     - -0.036
     - -0.029
     - 100.45
     - 99.68

The wiring lowers the resonator's peak by 0.6 to 0.8% at a fixed VC1 - VC2, which the trim takes out. The
excess phase moves by at most 0.011 deg.

Not checked
-----------

signoff runs the kit's DRC without the density and antenna rules, and checks no LEF for this block. Magic
extracts no resistance here, and the kit's rppd bodies come out as floating nodes, which the extraction ties
to ground through 1 Pohm.
