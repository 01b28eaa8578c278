v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer for vc1} -420 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -370 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=pbias}
C {iopin.sym} -400 -310 0 0 {name=p6 lab=vtap}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vc1}

T {bias} -20 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=nb}
T {unit mirror, 5 uA} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 170 20 140 {lab=nb}
N 20 140 -40 140 {lab=nb}
N -40 140 -40 200 {lab=nb}
N -40 200 -20 200 {lab=nb}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
T {5 uA reference for the sinks;
long L for matching} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 220 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=vss}
T {tail, 5 uA} 180 250 0 0 0.2 0.2 {}

T {first stage} 380 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M6B l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M6A l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -300 0 0 {name=M6D l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -200 0 0 {name=M6C l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -270 420 -230 {lab=m6a}
N 560 -270 560 -230 {lab=m6c}
N 420 -170 420 -140 {lab=d1}
N 560 -170 560 -140 {lab=d1}
N 420 -140 560 -140 {lab=d1}
C {lab_pin.sym} 420 -250 0 0 {name=l12 lab=m6a}
C {lab_pin.sym} 560 -250 0 1 {name=l13 lab=m6c}
C {lab_pin.sym} 420 -140 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 380 -300 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 380 -200 0 0 {name=l16 lab=d1}
C {lab_pin.sym} 520 -300 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 520 -200 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 420 -330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 560 -330 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 560 -300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 560 -200 0 1 {name=l24 lab=vdd}
T {low Vsg keeps M4 and M5
saturated with vtap near vdd} 380 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M7B l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M7A l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 0 {name=M7D l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -200 0 0 {name=M7C l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -270 720 -230 {lab=m7a}
N 860 -270 860 -230 {lab=m7c}
N 720 -170 720 -140 {lab=o1}
N 860 -170 860 -140 {lab=o1}
N 720 -140 860 -140 {lab=o1}
C {lab_pin.sym} 720 -250 0 0 {name=l25 lab=m7a}
C {lab_pin.sym} 860 -250 0 1 {name=l26 lab=m7c}
C {lab_pin.sym} 860 -140 0 1 {name=l27 lab=o1}
C {lab_pin.sym} 680 -300 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 680 -200 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 820 -300 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 820 -200 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 720 -330 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 860 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 720 -200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 -300 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 860 -200 0 1 {name=l37 lab=vdd}
T {matches M6} 680 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M4A l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M4B l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=M4C l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 100 0 0 {name=M4D l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -30 420 -60 {lab=d1}
N 560 -30 560 -60 {lab=d1}
N 420 -60 560 -60 {lab=d1}
N 420 30 420 70 {lab=m4a}
N 560 30 560 70 {lab=m4c}
N 420 130 420 160 {lab=tail}
N 560 130 560 160 {lab=tail}
N 420 160 560 160 {lab=tail}
N 560 160 720 160 {lab=tail}
C {lab_pin.sym} 420 -60 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 420 50 0 0 {name=l39 lab=m4a}
C {lab_pin.sym} 560 50 0 1 {name=l40 lab=m4c}
C {lab_pin.sym} 420 160 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l42 lab=vc1}
C {lab_pin.sym} 380 100 0 0 {name=l43 lab=vc1}
C {lab_pin.sym} 520 0 0 0 {name=l44 lab=vc1}
C {lab_pin.sym} 520 100 0 0 {name=l45 lab=vc1}
C {lab_pin.sym} 420 0 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 560 100 0 1 {name=l49 lab=vss}
T {gm near 34 uS, with C1 about 2.3 MHz;
2 x 2 arrays for the input pair and loads
halve the offset that VC1 - VC2 sees} 380 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M5A l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M5B l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M5C l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=M5D l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 -30 720 -60 {lab=o1}
N 860 -30 860 -60 {lab=o1}
N 720 -60 860 -60 {lab=o1}
N 720 30 720 70 {lab=m5a}
N 860 30 860 70 {lab=m5c}
N 720 130 720 160 {lab=tail}
N 860 130 860 160 {lab=tail}
N 720 160 860 160 {lab=tail}
C {lab_pin.sym} 860 -60 0 1 {name=l50 lab=o1}
C {lab_pin.sym} 720 50 0 0 {name=l51 lab=m5a}
C {lab_pin.sym} 860 50 0 1 {name=l52 lab=m5c}
C {lab_pin.sym} 680 0 0 0 {name=l53 lab=vtap}
C {lab_pin.sym} 680 100 0 0 {name=l54 lab=vtap}
C {lab_pin.sym} 820 0 0 0 {name=l55 lab=vtap}
C {lab_pin.sym} 820 100 0 0 {name=l56 lab=vtap}
C {lab_pin.sym} 720 0 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 100 0 1 {name=l60 lab=vss}
T {matches M4} 680 200 0 0 0.2 0.2 {}

T {output stage and compensation} 1020 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -300 0 0 {name=M8 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l62 lab=o1}
C {lab_pin.sym} 1060 -300 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1060 -270 0 1 {name=l64 lab=vc1}
T {4 times M7, 10 uA; Vdsat near 0.13 V
so vc1 reaches vdd - 0.2 V} 1020 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -100 0 0 {name=R1 w=1u l=120u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 40 0 0 {name=C1[1:0] model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
N 1240 -70 1240 10 {lab=cz}
C {lab_pin.sym} 1240 -130 0 1 {name=l65 lab=o1}
C {lab_pin.sym} 1240 -30 0 1 {name=l66 lab=cz}
C {lab_pin.sym} 1240 70 0 1 {name=l67 lab=vc1}
T {about 31 kohm; its zero
cancels the load pole} 1280 -110 0 0 0.2 0.2 {}
T {two 28 um units, 2.4 pF, against about 6 pF
of gates and wiring on vc1; bottom plate on vc1;
units of at most 30 um, as the kit's MIM draws} 1280 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 330 0 0 {name=C2[1:0] model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 300 0 1 {name=l84 lab=vtap}
C {lab_pin.sym} 1240 360 0 1 {name=l85 lab=vss}
T {two 26 um units, 2 pF, hold vtap against the input
pair's coupling through the crossover; the string
alone puts vtap 52 to 117 kohm above vc2} 1280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l68 lab=vc1}
C {lab_pin.sym} 1020 200 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 1060 200 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1060 230 0 1 {name=l71 lab=vss}
T {10 uA, twice M2} 1020 250 0 0 0.2 0.2 {}

T {power-down} 1580 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l73 lab=en}
C {lab_pin.sym} 1620 -300 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1620 -270 0 1 {name=l75 lab=o1}
T {holds M8 off; rail gate} 1580 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l76 lab=vc1}
C {lab_pin.sym} 1580 200 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 1620 200 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1620 230 0 1 {name=l79 lab=vss}
T {opens every MRC when off;
rail gate} 1580 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=M12 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l80 lab=nb}
C {lab_pin.sym} 1780 200 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 1820 200 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1820 230 0 1 {name=l83 lab=vss}
T {holds the sinks off; rail gate} 1780 250 0 0 0.2 0.2 {}
