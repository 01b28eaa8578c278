v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential two-stage Miller OTA} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -150 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=pbias}
C {iopin.sym} -400 -90 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=inp}
C {iopin.sym} -400 -30 0 0 {name=p8 lab=inn}
C {iopin.sym} -400 0 0 0 {name=p9 lab=outp}
C {iopin.sym} -400 30 0 0 {name=p10 lab=outn}
T {first stage} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M5 l=2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=t1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {three times the pbias
reference, 15 uA} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M1 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=t1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=o1p}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=t1}
T {gm/Id near 13: moderate inversion,
gm tracks the bias current} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M2 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=t1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=o1n}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=t1}
T {matches M1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M3 l=6u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=o1p}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ncm}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {half the tail each, gate driven
by the CMFB at ncm; long L for gain} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M4 l=6u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=o1n}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ncm}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {matches M3} 980 45 0 0 0.2 0.2 {}
T {second stage and compensation} -60 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M6 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=outp}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=o1p}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=vss}
T {gm2 near 290 uS; short L keeps
the first-stage node light} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 250 0 0 {name=M7 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 240 250 0 0 {name=l26 lab=o1n}
C {lab_pin.sym} 280 280 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 280 250 0 1 {name=l28 lab=vss}
T {matches M6} 200 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 250 0 0 {name=M8 l=2u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 500 250 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 540 280 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 540 250 0 1 {name=l32 lab=vdd}
T {3.5 times the reference,
17.5 uA} 460 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 250 0 0 {name=M9 l=2u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 760 250 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 800 280 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 800 250 0 1 {name=l36 lab=vdd}
T {matches M8} 720 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 250 0 0 {name=R1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 220 0 1 {name=l37 lab=o1p}
C {lab_pin.sym} 1040 280 0 1 {name=l38 lab=ncp}
T {about 10 kohm: its zero
meets the output pole} 980 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1170 250 0 0 {name=C1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1170 220 0 1 {name=l39 lab=ncp}
C {lab_pin.sym} 1170 280 0 1 {name=l40 lab=outp}
T {0.6 pF Miller capacitor,
bottom plate on the output} 1110 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 250 0 0 {name=R2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 220 0 1 {name=l41 lab=o1n}
C {lab_pin.sym} 1360 280 0 1 {name=l42 lab=ncn}
T {matches R1} 1300 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1490 250 0 0 {name=C2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1490 220 0 1 {name=l43 lab=ncn}
C {lab_pin.sym} 1490 280 0 1 {name=l44 lab=outn}
T {matches C1} 1430 295 0 0 0.2 0.2 {}
T {common-mode feedback} -60 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M10 l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 20 530 0 1 {name=l47 lab=tc}
C {lab_pin.sym} 20 500 0 1 {name=l48 lab=vdd}
T {4 uA tail, 4/15 of M5} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 500 0 0 {name=M11 l=4u w=0.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l49 lab=tc}
C {lab_pin.sym} 240 500 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 280 530 0 1 {name=l51 lab=as}
C {lab_pin.sym} 280 500 0 1 {name=l52 lab=tc}
T {triode to +/-0.5 V per side with
about 0.2 V across. Bulk on tc
drops the body effect} 200 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 500 0 0 {name=M12 l=4u w=0.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l53 lab=tc}
C {lab_pin.sym} 500 500 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 540 530 0 1 {name=l55 lab=as}
C {lab_pin.sym} 540 500 0 1 {name=l56 lab=tc}
T {matches M11} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 500 0 0 {name=M13 l=4u w=0.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l57 lab=tc}
C {lab_pin.sym} 760 500 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 800 530 0 1 {name=l59 lab=ar}
C {lab_pin.sym} 800 500 0 1 {name=l60 lab=tc}
T {reference side, gated by vcm} 720 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 500 0 0 {name=M14 l=4u w=0.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l61 lab=tc}
C {lab_pin.sym} 1020 500 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 1060 530 0 1 {name=l63 lab=ar}
C {lab_pin.sym} 1060 500 0 1 {name=l64 lab=tc}
T {matches M13} 980 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M15 l=10u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l65 lab=as}
C {lab_pin.sym} -20 750 0 0 {name=l66 lab=vcm}
C {lab_pin.sym} 20 780 0 1 {name=l67 lab=ncm}
C {lab_pin.sym} 20 750 0 1 {name=l68 lab=vdd}
T {cascode gated by vcm sets tc;
bulk on vdd lifts its VGS at low
overdrive. Its Vt mismatch counts
about four times at the output} -60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 750 0 0 {name=M16 l=10u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 720 0 1 {name=l69 lab=ar}
C {lab_pin.sym} 240 750 0 0 {name=l70 lab=vcm}
C {lab_pin.sym} 280 780 0 1 {name=l71 lab=dr}
C {lab_pin.sym} 280 750 0 1 {name=l72 lab=vdd}
T {matches M15} 200 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 750 0 0 {name=M17 l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 720 0 1 {name=l73 lab=dr}
C {lab_pin.sym} 500 750 0 0 {name=l74 lab=dr}
C {lab_pin.sym} 540 780 0 1 {name=l75 lab=d1}
C {lab_pin.sym} 540 750 0 1 {name=l76 lab=vss}
T {mirror diode, stacked with
M18: its mismatch is the
largest part of the offset} 460 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 750 0 0 {name=M18 l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 720 0 1 {name=l77 lab=d1}
C {lab_pin.sym} 760 750 0 0 {name=l78 lab=dr}
C {lab_pin.sym} 800 780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 800 750 0 1 {name=l80 lab=vss}
T {matches M17} 720 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 750 0 0 {name=M19 l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 720 0 1 {name=l81 lab=ncm}
C {lab_pin.sym} 1020 750 0 0 {name=l82 lab=dr}
C {lab_pin.sym} 1060 780 0 1 {name=l83 lab=m1}
C {lab_pin.sym} 1060 750 0 1 {name=l84 lab=vss}
T {mirror output; ncm is the
high-gain node} 980 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 750 0 0 {name=M20 l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 720 0 1 {name=l85 lab=m1}
C {lab_pin.sym} 1280 750 0 0 {name=l86 lab=dr}
C {lab_pin.sym} 1320 780 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1320 750 0 1 {name=l88 lab=vss}
T {matches M17} 1240 795 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 750 0 0 {name=R3 w=0.5e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 720 0 1 {name=l89 lab=ncm}
C {lab_pin.sym} 2080 780 0 1 {name=l90 lab=nz}
T {57 kohm: sets the common-
mode crossover near 0.8 MHz} 2020 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2210 750 0 0 {name=C3[11:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2210 720 0 1 {name=l91 lab=nz}
C {lab_pin.sym} 2210 780 0 1 {name=l92 lab=vss}
T {16 pF: zero near 0.17 MHz; twelve
30 um units, the largest the MIM
generator draws} 2150 795 0 0 0.2 0.2 {}
T {power-down} -60 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l93 lab=outp}
C {lab_pin.sym} -20 1000 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 20 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l96 lab=vss}
T {rail-driven gate, L = 0.6u} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1000 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 240 1000 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 280 1030 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 280 1000 0 1 {name=l100 lab=vss}
T {matches M21} 200 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=M23 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l101 lab=ncm}
C {lab_pin.sym} 500 1000 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 540 1030 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 540 1000 0 1 {name=l104 lab=vss}
T {matches M21} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1000 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l105 lab=dr}
C {lab_pin.sym} 760 1000 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 800 1030 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 800 1000 0 1 {name=l108 lab=vss}
T {matches M21} 720 1045 0 0 0.2 0.2 {}
