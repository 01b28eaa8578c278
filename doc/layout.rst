Resonator layout
================

The resonator is the one drawn block of RISBI. The filter uses it three times, and the whole-filter benches
simulate its extracted netlist with the rest of the filter as schematic. layout/resonator.tcl draws it in
Magic with the kit's own device generators (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim) and paints the
wiring between them. `make core` writes build/layout/resonator.gds, and `make drc lvs pex` run signoff's DRC,
LVS and extraction on it through signoff/resonator.toml.

.. image:: resonator_layout.png

The cell is 639.2 um by 370.4 um (236,700 um2, the area that signoff's lvs check reports). The sixteen
integrating capacitor units per integrator side take about half of it.

Floorplan
---------

From left to right the cell holds:

* the two OTAs side by side (x2 on the left, x1 on the right), each 124.8 um by 235.7 um, with their ten
  pins rising on metal3 to a channel of metal4 lines above them;
* a column of the small parts: the reset inverter, the four reset switches, the four Rz leads and the two
  MOS resistors x3 and x4;
* a bus of vertical metal3 lines, one per net, that the column reaches with metal4 stubs;
* the capacitor array, whose own metal3 trunks are the bus lines of its eight nets.

Every part of the column sits between two of the array's track channels, so that no metal4 stub crosses a
track. The ports are labelled on metal in the top cell: the signal and control nets at the foot of their bus
lines, and vdd, vss, pbias, vcm, en and enb on the channel lines.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Part
     - How it is drawn
   * - integrating capacitors
     - Each 21.7 pF capacitor is sixteen 30 um units, the largest that the kit's MIM generator draws. The 64
       units form an 8 by 8 array in a 4 by 4 Latin pattern mirrored into the four quadrants, so each capacitor
       has its centroid at the array's centre and every row and column holds each capacitor twice. A ring of
       thin dummy MIMs with both plates on vss surrounds the array. The bottom plates (metal5) are on the OTA
       outputs and the top plates on the Rz side.
   * - capacitor wiring
     - Below each row a channel carries one metal4 track per net. Each capacitor's two nets take neighbouring
       tracks (xp zxn zxp xn, then yn zyp zyn yp), so that a track couples only to its own integrator.
   * - OTA input pair
     - M1 and M2 each split into two nf=2 halves placed A B B A in one nwell tied to t1.
   * - OTA loads and second stages
     - M6 M3 M4 M7 in one row and M8 M5 M10 M5 M9 above, mirrored about the P/N axis.
   * - OTA common-mode sense
     - M11 M13 M14 M12 interdigitated in one nwell tied to tc.
   * - Miller R and C
     - R1/C1 and R2/C2 mirrored on the two sides of the core.
   * - MOS resistors
     - The four devices in one column, ordered M2 M4 M3 M1, so that the VC1 pair and the VC2 pair share a
       centroid. Each resistor has its own ptap ring.
   * - Rz, reset switches
     - Stacked in the column in P/N pairs.

Each OTA has a ptap ring around its NMOS and n-tap rings around its three PMOS wells (vdd, t1, tc). C3, the
common-mode compensation capacitor, is twelve 30 um units below the core, since one MIM may not exceed
5,625 um2 (MIM.g). The P and N routes mirror each other but are only roughly equal in length.

Extraction
----------

signoff extracts capacitance only (parasitics = "c"), because the integrators' wires carry almost no current.
The extracted resonator holds 4.78 pF of wiring capacitance. The largest terms are the tracks in the array:
about 280 fF between each capacitor's two nets, which adds to that capacitor, and about 240 fF between xn and
yn, the two OTA outputs. Couplings from one integrator's output to the other integrator's summing side, which
would damp or sharpen the resonator, are at most 3.8 fF.

The resonator's own row (bench resonator, signoff/resonator.toml) damps one resonator to Q = 10 with exact
bench resistors and reads the integrators' excess phase from its peak gain, which is 0 dB for ideal
integrators. Its limits of -0.06 to +0.15 deg come from the gain budget: the whole filter's gain at f0 moves by
about 6 dB per degree (from the schematic corners, -0.13, -0.37 and -0.64 dB against +0.047, +0.013 and
-0.034 deg), and its other terms already take -0.35 to -0.39 dB. The bench feeds pbias, vcm and vc2 at the bias
cell's own values at each corner, which are corner parameters in signoff/resonator.toml, because the bias cell
is not drawn. tests/test_fixtures.py simulates the bias cell at the three corners and fails if any of them is
more than 3 mV away.

.. list-table:: Bench resonator, `signoff sim signoff/resonator.toml resonator --corner C` (extracted) and with
   `--schematic`, at the commit that drew the layout
   :header-rows: 1

   * - Corner
     - Excess phase, schematic (deg)
     - Excess phase, extracted (deg)
     - Peak, schematic (kHz)
     - Peak, extracted (kHz)
   * - typical
     - +0.013
     - +0.010
     - 99.91
     - 98.66
   * - slow
     - +0.047
     - +0.046
     - 93.66
     - 92.60
   * - fast
     - -0.034
     - -0.040
     - 100.55
     - 99.16

The wiring lowers the resonator's peak by 1.1 to 1.4% at a fixed VC1 - VC2, which the trim takes out. The
excess phase moves by at most 0.006 deg.

Not checked
-----------

signoff runs the kit's DRC without the density and antenna rules, and checks no LEF for this block. Magic
extracts no resistance here, and the kit's rppd bodies come out as floating nodes, which the extraction ties
to ground through 1 Pohm.
