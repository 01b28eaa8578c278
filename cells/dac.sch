v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning DAC with its string current from pbias, rppd string from vc2 and tap tree onto vtap} -620 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -430 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -400 0 0 {name=p3 lab=en}
C {iopin.sym} -600 -370 0 0 {name=p4 lab=enb}
C {iopin.sym} -600 -340 0 0 {name=p5 lab=pbias}
C {iopin.sym} -600 -310 0 0 {name=p6 lab=vc2}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=code0}
C {iopin.sym} -600 -250 0 0 {name=p8 lab=code1}
C {iopin.sym} -600 -220 0 0 {name=p9 lab=code2}
C {iopin.sym} -600 -190 0 0 {name=p10 lab=code3}
C {iopin.sym} -600 -160 0 0 {name=p11 lab=code4}
C {iopin.sym} -600 -130 0 0 {name=p12 lab=code5}
C {iopin.sym} -600 -100 0 0 {name=p13 lab=vtap}

T {string source} -20 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1B l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1A l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 0 {name=M1D l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -200 0 0 {name=M1C l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -270 20 -230 {lab=m1a}
N 180 -270 180 -230 {lab=m1c}
N 20 -170 20 -140 {lab=tap[63]}
N 180 -170 180 -140 {lab=tap[63]}
N 20 -140 180 -140 {lab=tap[63]}
N 180 -140 260 -140 {lab=tap[63]}
N -40 -300 -20 -300 {lab=pbias}
N -40 -300 -40 -200 {lab=pbias}
N -40 -200 -20 -200 {lab=pbias}
N -40 -200 -40 -120 {lab=pbias}
N -40 -120 120 -120 {lab=pbias}
N 120 -120 120 -200 {lab=pbias}
N 120 -200 140 -200 {lab=pbias}
N 120 -200 120 -300 {lab=pbias}
N 120 -300 140 -300 {lab=pbias}
C {lab_pin.sym} -40 -120 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} 20 -250 0 0 {name=l2 lab=m1a}
C {lab_pin.sym} 180 -250 0 1 {name=l3 lab=m1c}
C {lab_pin.sym} 260 -140 0 1 {name=l4 lab=tap[63]}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -330 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 180 -300 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 1 {name=l10 lab=vdd}
T {0.8 times the reference, 4 uA, the return
the bias expects in vc2; a 2 x 2 array
halves the string current's mismatch} 240 -300 0 0 0.2 0.2 {}

T {string: 50 offset units from vc2, then the taps in pairs} -20 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R[49:1] w=1u l=3.75u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l11 lab=offset[49:1]}
C {lab_pin.sym} 0 130 0 1 {name=l12 lab=offset[48:1],vc2}
T {w = 1u as Rb, so the steps track;
about 1030 ohm, 4.1 mV at 4 uA; 5% over 3.55 um to
keep code 63 above 102 kHz in slow mismatch} -20 160 0 0 0.2 0.2 {}
C {dac_unit.sym} 440 100 0 0 {name=xunit[31:0]}
C {lab_pin.sym} 360 40 0 0 {name=l13 lab=tap[63:1:2]}
C {lab_pin.sym} 360 70 0 0 {name=l14 lab=tap[62:0:2]}
C {lab_pin.sym} 360 100 0 0 {name=l15 lab=tap[61:1:2],offset[49]}
C {lab_pin.sym} 360 140 0 0 {name=l16 lab=sel[0]}
C {lab_pin.sym} 360 160 0 0 {name=l17 lab=selb[0]}
C {lab_pin.sym} 520 100 0 1 {name=l18 lab=tree1[31:0]}
C {lab_pin.sym} 440 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 440 200 0 1 {name=l20 lab=vss}
T {unit j holds taps 2j and 2j + 1} 380 240 0 0 0.2 0.2 {}

T {code gates} -20 380 0 0 0.3 0.3 {}
T {With en low the string sits at vss, so a tree gate at vdd would hold the whole
supply, and both lines of every bit go low. sel and selb come side by side from
the static code bit or its inverse and the one slowed enable enbd, so no line
sees a runt on the enable edge.} -20 420 0 0 0.2 0.2 {}
C {dac_nor.sym} 100 560 0 0 {name=xselb[5:0]}
C {lab_pin.sym} 20 540 0 0 {name=l21 lab=code5,code4,code3,code2,code1,code0}
C {lab_pin.sym} 20 580 0 0 {name=l22 lab=enbd}
C {lab_pin.sym} 180 560 0 1 {name=l23 lab=selb[5:0]}
C {lab_pin.sym} 100 500 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 100 620 0 1 {name=l25 lab=vss}
C {dac_nor.sym} 440 560 0 0 {name=xsel[5:0]}
C {lab_pin.sym} 360 540 0 0 {name=l26 lab=codeb[5:0]}
C {lab_pin.sym} 360 580 0 0 {name=l27 lab=enbd}
C {lab_pin.sym} 520 560 0 1 {name=l28 lab=sel[5:0]}
C {lab_pin.sym} 440 500 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 440 620 0 1 {name=l30 lab=vss}

T {tap tree, levels 2 to 6} 760 -20 0 0 0.3 0.3 {}
C {dac_mux.sym} 860 100 0 0 {name=xtree2[15:0]}
C {lab_pin.sym} 780 60 0 0 {name=l31 lab=tree1[31:1:2]}
C {lab_pin.sym} 780 80 0 0 {name=l32 lab=tree1[30:0:2]}
C {lab_pin.sym} 780 120 0 0 {name=l33 lab=sel[1]}
C {lab_pin.sym} 780 140 0 0 {name=l34 lab=selb[1]}
C {lab_pin.sym} 940 100 0 1 {name=l35 lab=tree2[15:0]}
C {lab_pin.sym} 860 20 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 860 180 0 1 {name=l37 lab=vss}
C {dac_mux.sym} 1200 100 0 0 {name=xtree3[7:0]}
C {lab_pin.sym} 1120 60 0 0 {name=l38 lab=tree2[15:1:2]}
C {lab_pin.sym} 1120 80 0 0 {name=l39 lab=tree2[14:0:2]}
C {lab_pin.sym} 1120 120 0 0 {name=l40 lab=sel[2]}
C {lab_pin.sym} 1120 140 0 0 {name=l41 lab=selb[2]}
C {lab_pin.sym} 1280 100 0 1 {name=l42 lab=tree3[7:0]}
C {lab_pin.sym} 1200 20 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1200 180 0 1 {name=l44 lab=vss}
C {dac_mux.sym} 1540 100 0 0 {name=xtree4[3:0]}
C {lab_pin.sym} 1460 60 0 0 {name=l45 lab=tree3[7:1:2]}
C {lab_pin.sym} 1460 80 0 0 {name=l46 lab=tree3[6:0:2]}
C {lab_pin.sym} 1460 120 0 0 {name=l47 lab=sel[3]}
C {lab_pin.sym} 1460 140 0 0 {name=l48 lab=selb[3]}
C {lab_pin.sym} 1620 100 0 1 {name=l49 lab=tree4[3:0]}
C {lab_pin.sym} 1540 20 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1540 180 0 1 {name=l51 lab=vss}
C {dac_mux.sym} 1880 100 0 0 {name=xtree5[1:0]}
C {lab_pin.sym} 1800 60 0 0 {name=l52 lab=tree4[3:1:2]}
C {lab_pin.sym} 1800 80 0 0 {name=l53 lab=tree4[2:0:2]}
C {lab_pin.sym} 1800 120 0 0 {name=l54 lab=sel[4]}
C {lab_pin.sym} 1800 140 0 0 {name=l55 lab=selb[4]}
C {lab_pin.sym} 1960 100 0 1 {name=l56 lab=tree5[1:0]}
C {lab_pin.sym} 1880 20 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1880 180 0 1 {name=l58 lab=vss}
C {dac_mux.sym} 2220 100 0 0 {name=xtree6}
C {lab_pin.sym} 2140 60 0 0 {name=l59 lab=tree5[1]}
C {lab_pin.sym} 2140 80 0 0 {name=l60 lab=tree5[0]}
C {lab_pin.sym} 2140 120 0 0 {name=l61 lab=sel[5]}
C {lab_pin.sym} 2140 140 0 0 {name=l62 lab=selb[5]}
C {lab_pin.sym} 2300 100 0 1 {name=l63 lab=vtap}
C {lab_pin.sym} 2220 20 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2220 180 0 1 {name=l65 lab=vss}
T {level k switches on code bit k - 1, to in0 with the bit low and to in1 with it high} 760 240 0 0 0.2 0.2 {}

T {code inverters} -420 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 500 0 0 {name=M6[5:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 620 0 0 {name=M7[5:0] l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -320 500 -340 500 {lab=code5,code4,code3,code2,code1,code0}
N -340 500 -340 620 {lab=code5,code4,code3,code2,code1,code0}
N -340 620 -320 620 {lab=code5,code4,code3,code2,code1,code0}
N -280 530 -280 590 {lab=codeb[5:0]}
C {lab_pin.sym} -340 560 0 0 {name=l66 lab=code5,code4,code3,code2,code1,code0}
C {lab_pin.sym} -280 560 0 1 {name=l67 lab=codeb[5:0]}
C {lab_pin.sym} -280 470 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} -280 500 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -280 620 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -280 650 0 1 {name=l71 lab=vss}
T {rail gates; the code pins are static,
so codeb is settled before any enable} -420 680 0 0 0.2 0.2 {}

T {slowed enable} -820 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 500 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 620 0 0 {name=M3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -780 500 -800 500 {lab=enb}
N -800 500 -800 620 {lab=enb}
N -800 620 -780 620 {lab=enb}
N -740 530 -740 590 {lab=ens}
C {lab_pin.sym} -800 560 0 0 {name=l72 lab=enb}
C {lab_pin.sym} -740 470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -740 500 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -740 620 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -740 650 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 400 0 0 {name=M8 l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 500 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 620 0 0 {name=M5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 720 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -740 560 -600 560 {lab=ens}
N -600 500 -580 500 {lab=ens}
N -600 500 -600 620 {lab=ens}
N -600 620 -580 620 {lab=ens}
N -540 430 -540 470 {lab=enp}
N -540 650 -540 690 {lab=enn}
N -540 530 -540 590 {lab=enbd}
C {lab_pin.sym} -540 560 0 1 {name=l77 lab=enbd}
C {lab_pin.sym} -670 560 0 1 {name=l82 lab=ens}
C {lab_pin.sym} -540 450 0 1 {name=l83 lab=enp}
C {lab_pin.sym} -540 670 0 1 {name=l84 lab=enn}
C {lab_pin.sym} -540 370 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} -540 400 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -580 400 0 0 {name=l86 lab=vss}
C {lab_pin.sym} -540 500 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -540 620 0 1 {name=l80 lab=vss}
C {lab_pin.sym} -540 720 0 1 {name=l81 lab=vss}
C {lab_pin.sym} -540 750 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -580 720 0 0 {name=l88 lab=vdd}
T {rail gate, restores pdctl's edge} -820 680 0 0 0.2 0.2 {}
T {M8 and M9 starve the switches M4 and M5:
the twelve gate inputs take 30 ns to fall and
45 to 65 ns to rise at every corner, so no tree
switch or code line sees a zero-time edge.
Their long gates sit at the rails, away from
ens, which kicked enbd 0.23 V over vdd when
the long devices took ens themselves} -600 780 0 0 0.2 0.2 {}
