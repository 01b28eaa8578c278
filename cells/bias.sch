v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with the vcm and vc2 stack} -220 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=en}
C {iopin.sym} -200 -30 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 0 0 0 {name=p5 lab=pbias}
C {iopin.sym} -200 30 0 0 {name=p6 lab=vcm}
C {iopin.sym} -200 60 0 0 {name=p7 lab=vc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {unit mirror, 5 uA; pbias reference} -20 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=ng}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {matches M3} 280 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=rs}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {k = 4 times M1; Vov near 0.55 V} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M1 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=ng}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {Vov near 1.0 V: strong inversion, so the
current goes as 1/mu and tracks the MOS resistors} 280 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB w=1u l=305u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=vss}
T {sets 5 uA at typical; w = 1u as the DAC units} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l19 lab=su}
C {lab_pin.sym} 580 -200 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 620 -170 0 1 {name=l21 lab=st}
C {lab_pin.sym} 620 -200 0 1 {name=l22 lab=vdd}
T {enable switch, rail gate} 580 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M6A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l102 lab=vc2}
C {lab_pin.sym} 620 130 0 1 {name=l103 lab=m6_1}
C {lab_pin.sym} 620 100 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 220 0 0 {name=M6B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l105 lab=m6_1}
C {lab_pin.sym} 580 220 0 0 {name=l106 lab=vc2}
C {lab_pin.sym} 620 250 0 1 {name=l107 lab=m6_2}
C {lab_pin.sym} 620 220 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 340 0 0 {name=M6C l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l109 lab=m6_2}
C {lab_pin.sym} 580 340 0 0 {name=l110 lab=vc2}
C {lab_pin.sym} 620 370 0 1 {name=l111 lab=m6_3}
C {lab_pin.sym} 620 340 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 460 0 0 {name=M6D l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l113 lab=m6_3}
C {lab_pin.sym} 580 460 0 0 {name=l114 lab=vc2}
C {lab_pin.sym} 620 490 0 1 {name=l115 lab=m6_4}
C {lab_pin.sym} 620 460 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 580 0 0 {name=M6E l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l117 lab=m6_4}
C {lab_pin.sym} 580 580 0 0 {name=l118 lab=vc2}
C {lab_pin.sym} 620 610 0 1 {name=l119 lab=m6_5}
C {lab_pin.sym} 620 580 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=M6F l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l121 lab=m6_5}
C {lab_pin.sym} 580 700 0 0 {name=l122 lab=vc2}
C {lab_pin.sym} 620 730 0 1 {name=l123 lab=m6_6}
C {lab_pin.sym} 620 700 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 820 0 0 {name=M6G l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 790 0 1 {name=l125 lab=m6_6}
C {lab_pin.sym} 580 820 0 0 {name=l126 lab=vc2}
C {lab_pin.sym} 620 850 0 1 {name=l127 lab=m6_7}
C {lab_pin.sym} 620 820 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 940 0 0 {name=M6H l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 1 {name=l129 lab=m6_7}
C {lab_pin.sym} 580 940 0 0 {name=l130 lab=vc2}
C {lab_pin.sym} 620 970 0 1 {name=l131 lab=m6_8}
C {lab_pin.sym} 620 940 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1060 0 0 {name=M6I l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l133 lab=m6_8}
C {lab_pin.sym} 580 1060 0 0 {name=l134 lab=vc2}
C {lab_pin.sym} 620 1090 0 1 {name=l135 lab=m6_9}
C {lab_pin.sym} 620 1060 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1180 0 0 {name=M6J l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1150 0 1 {name=l137 lab=m6_9}
C {lab_pin.sym} 580 1180 0 0 {name=l138 lab=vc2}
C {lab_pin.sym} 620 1210 0 1 {name=l139 lab=su}
C {lab_pin.sym} 620 1180 0 1 {name=l140 lab=vdd}
T {weak; tens of nA once vc2 is up.
Ten 10 um devices in series make L = 100 um,
since the model ends at L = 10 um. M5 sits below
the stack, so its inner nodes rest at vdd when off
rather than floating, which stopped the
bias bench at 0 C} 660 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l27 lab=st}
C {lab_pin.sym} 880 100 0 0 {name=l28 lab=ng}
C {lab_pin.sym} 920 130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l30 lab=vss}
T {pulls st low once ng is up} 880 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=M8 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} 880 -200 0 0 {name=l32 lab=st}
C {lab_pin.sym} 920 -170 0 1 {name=l33 lab=ng}
C {lab_pin.sym} 920 -200 0 1 {name=l34 lab=vss}
T {kick, rail gate} 880 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M9 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l35 lab=st}
C {lab_pin.sym} 880 400 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 920 430 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l38 lab=vss}
T {holds st low when off} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l40 lab=en}
C {lab_pin.sym} 1220 -170 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 1220 -200 0 1 {name=l42 lab=vdd}
T {rail gate} 1180 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l43 lab=ng}
C {lab_pin.sym} 1180 100 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1220 130 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l46 lab=vss}
T {rail gate} 1180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M12 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 1520 -170 0 1 {name=l49 lab=vc2}
C {lab_pin.sym} 1520 -200 0 1 {name=l50 lab=vdd}
T {unit mirror, 5 uA} 1480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 1820 -170 0 1 {name=l53 lab=vc2}
C {lab_pin.sym} 1820 -200 0 1 {name=l54 lab=vdd}
T {unit mirror, 5 uA} 1780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=M14 l=6.25u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l55 lab=vc2}
C {lab_pin.sym} 1480 100 0 0 {name=l56 lab=vc2}
C {lab_pin.sym} 1520 130 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 1520 100 0 1 {name=l58 lab=vss}
T {Vov2 above 0.25 V at ff, 0 C; L as in the MRCs;
two fingers, as the model ends at W = 10 um} 1480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=M15 l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l59 lab=vcm}
C {lab_pin.sym} 1480 400 0 0 {name=l60 lab=vcm}
C {lab_pin.sym} 1520 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l62 lab=vss}
T {vcm near 0.8 V; two fingers} 1480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l63 lab=vc2}
C {lab_pin.sym} 1780 100 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1820 130 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l66 lab=vss}
T {rail gate} 1780 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=M17 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l67 lab=vcm}
C {lab_pin.sym} 1780 400 0 0 {name=l68 lab=enb}
C {lab_pin.sym} 1820 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l70 lab=vss}
T {rail gate} 1780 450 0 0 0.2 0.2 {}
