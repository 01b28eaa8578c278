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
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -500 0 0 {name=M3A l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 -530 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -1520 -500 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} -1480 -470 0 1 {name=l103 lab=n3a}
C {lab_pin.sym} -1480 -500 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -380 0 0 {name=M3B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 -410 0 1 {name=l105 lab=n3a}
C {lab_pin.sym} -1520 -380 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} -1480 -350 0 1 {name=l107 lab=pbias}
C {lab_pin.sym} -1480 -380 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -500 0 0 {name=M3C l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -530 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -1320 -500 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} -1280 -470 0 1 {name=l111 lab=n3c}
C {lab_pin.sym} -1280 -500 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -380 0 0 {name=M3D l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -410 0 1 {name=l113 lab=n3c}
C {lab_pin.sym} -1320 -380 0 0 {name=l114 lab=pbias}
C {lab_pin.sym} -1280 -350 0 1 {name=l115 lab=pbias}
C {lab_pin.sym} -1280 -380 0 1 {name=l116 lab=vdd}
T {pbias reference: two stacks of two 4u/2u,
so each unit is the 4u/2u of the other mirrors
and the pair matches M4 twice as well} -1520 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -500 0 0 {name=M4A l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -530 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} -1120 -500 0 0 {name=l118 lab=pbias}
C {lab_pin.sym} -1080 -470 0 1 {name=l119 lab=n4a}
C {lab_pin.sym} -1080 -500 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -380 0 0 {name=M4B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -410 0 1 {name=l121 lab=n4a}
C {lab_pin.sym} -1120 -380 0 0 {name=l122 lab=pbias}
C {lab_pin.sym} -1080 -350 0 1 {name=l123 lab=ng}
C {lab_pin.sym} -1080 -380 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -500 0 0 {name=M4C l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -530 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -920 -500 0 0 {name=l126 lab=pbias}
C {lab_pin.sym} -880 -470 0 1 {name=l127 lab=n4c}
C {lab_pin.sym} -880 -500 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -380 0 0 {name=M4D l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -410 0 1 {name=l129 lab=n4c}
C {lab_pin.sym} -920 -380 0 0 {name=l130 lab=pbias}
C {lab_pin.sym} -880 -350 0 1 {name=l131 lab=ng}
C {lab_pin.sym} -880 -380 0 1 {name=l132 lab=vdd}
T {matches M3} -1120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 0 0 0 {name=M2A l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 -30 0 1 {name=l133 lab=pbias}
C {lab_pin.sym} -1520 0 0 0 {name=l134 lab=ng}
C {lab_pin.sym} -1480 30 0 1 {name=l135 lab=n2a}
C {lab_pin.sym} -1480 0 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 120 0 0 {name=M2B l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 90 0 1 {name=l137 lab=n2a}
C {lab_pin.sym} -1520 120 0 0 {name=l138 lab=ng}
C {lab_pin.sym} -1480 150 0 1 {name=l139 lab=rs}
C {lab_pin.sym} -1480 120 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 0 0 0 {name=M2C l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -30 0 1 {name=l141 lab=pbias}
C {lab_pin.sym} -1320 0 0 0 {name=l142 lab=ng}
C {lab_pin.sym} -1280 30 0 1 {name=l143 lab=n2c}
C {lab_pin.sym} -1280 0 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 120 0 0 {name=M2D l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 90 0 1 {name=l145 lab=n2c}
C {lab_pin.sym} -1320 120 0 0 {name=l146 lab=ng}
C {lab_pin.sym} -1280 150 0 1 {name=l147 lab=rs}
C {lab_pin.sym} -1280 120 0 1 {name=l148 lab=vss}
T {k = 4 times M1; Vov near 0.55 V;
two stacks of two 2u/5u for matching} -1520 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 0 0 0 {name=M1A l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -30 0 1 {name=l149 lab=ng}
C {lab_pin.sym} -1120 0 0 0 {name=l150 lab=ng}
C {lab_pin.sym} -1080 30 0 1 {name=l151 lab=n1a}
C {lab_pin.sym} -1080 0 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 120 0 0 {name=M1B l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 90 0 1 {name=l153 lab=n1a}
C {lab_pin.sym} -1120 120 0 0 {name=l154 lab=ng}
C {lab_pin.sym} -1080 150 0 1 {name=l155 lab=vss}
C {lab_pin.sym} -1080 120 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 0 0 0 {name=M1C l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -30 0 1 {name=l157 lab=ng}
C {lab_pin.sym} -920 0 0 0 {name=l158 lab=ng}
C {lab_pin.sym} -880 30 0 1 {name=l159 lab=n1c}
C {lab_pin.sym} -880 0 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 120 0 0 {name=M1D l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 90 0 1 {name=l161 lab=n1c}
C {lab_pin.sym} -920 120 0 0 {name=l162 lab=ng}
C {lab_pin.sym} -880 150 0 1 {name=l163 lab=vss}
C {lab_pin.sym} -880 120 0 1 {name=l164 lab=vss}
T {Vov near 1.0 V: strong inversion, so the current
goes as 1/mu and tracks the MOS resistors;
two stacks of two 0.5u/5u for matching} -1120 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB w=1u l=305u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=vss}
T {sets 5 uA at typical; w = 1u as the DAC units} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l20 lab=vc2}
C {lab_pin.sym} 620 -170 0 1 {name=l21 lab=su}
C {lab_pin.sym} 620 -200 0 1 {name=l22 lab=vdd}
T {weak, the longest L that the model covers;
a few hundred nA into M7 once vc2 is up} 580 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l101 lab=su}
C {lab_pin.sym} 580 100 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 620 130 0 1 {name=l103 lab=st}
C {lab_pin.sym} 620 100 0 1 {name=l104 lab=vdd}
T {enable switch, rail gate; below M6, so that su
rests at vdd when off instead of floating} 660 150 0 0 0.2 0.2 {}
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
