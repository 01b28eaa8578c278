v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential two-stage Miller OTA} -420 -760 0 0 0.4 0.4 {}
T {first stage} 520 -385 0 0 0.3 0.3 {}
T {4.5 times the pbias
reference, 22 uA} 720 -535 0 0 0.2 0.2 {}
T {gm/Id near 17, close to weak inversion;
1440 um^2 of gate for low flicker noise} 430 -262 0 0 0.2 0.2 {}
T {matches M1} 710 -282 0 0 0.2 0.2 {}
T {half the tail each, gate driven
by the CMFB at ncm; long L for gain and
low gm, since their noise adds to M1, M2} 420 -60 0 0 0.2 0.2 {}
T {matches M3} 700 -10 0 0 0.2 0.2 {}
T {second stage and compensation} -60 -625 0 0 0.3 0.3 {}
T {gm2 near 290 uS; short L keeps
the first-stage node light} -120 160 0 0 0.2 0.2 {}
T {matches M6} 1130 160 0 0 0.2 0.2 {}
T {3.5 times the reference,
17.5 uA} 110 -535 0 0 0.2 0.2 {}
T {matches M8} 1030 -535 0 0 0.2 0.2 {}
T {about 10 kohm: its zero
meets the output pole} 215 -225 0 0 0.2 0.2 {}
T {1.1 pF Miller capacitor, grown with
the input gm; bottom plate on the output} 15 -150 0 0 0.2 0.2 {}
T {matches R1} 910 -225 0 0 0.2 0.2 {}
T {matches C1} 915 -130 0 0 0.2 0.2 {}
T {common-mode feedback} 120 240 0 0 0.3 0.3 {}
T {4 uA tail, 4/15 of M5} 150 310 0 0 0.2 0.2 {}
T {triode to +/-0.5 V per side with
about 0.2 V across. Bulk on tc
drops the body effect} -20 480 0 0 0.2 0.2 {}
T {matches M11} 1100 480 0 0 0.2 0.2 {}
T {reference side, gated by vcm} 500 372 0 0 0.2 0.2 {}
T {matches M13} 720 495 0 0 0.2 0.2 {}
T {cascode gated by vcm sets tc;
bulk on vdd lifts its VGS at low
overdrive. Its Vt mismatch counts
about four times at the output} 1220 560 0 0 0.2 0.2 {}
T {matches M15} 350 580 0 0 0.2 0.2 {}
T {mirror diode, stacked with
M18: its mismatch is the
largest part of the offset} 600 780 0 0 0.2 0.2 {}
T {matches M17} 440 920 0 0 0.2 0.2 {}
T {mirror output; ncm is the
high-gain node} 815 780 0 0 0.2 0.2 {}
T {matches M17} 1080 920 0 0 0.2 0.2 {}
T {57 kohm: sets the common-
mode crossover near 0.8 MHz} 1220 640 0 0 0.2 0.2 {}
T {16 pF: zero near 0.17 MHz; twelve
30 um units, the largest the MIM
generator draws} 1440 830 0 0 0.2 0.2 {}
T {power-down} -330 100 0 0 0.3 0.3 {}
T {rail-driven gate, L = 0.6u} -330 160 0 0 0.2 0.2 {}
T {matches M21} 1430 160 0 0 0.2 0.2 {}
T {matches M21} 1390 320 0 0 0.2 0.2 {}
T {matches M21} 200 800 0 0 0.2 0.2 {}
N 600 -560 600 -500 {lab=vdd}
N 540 -500 560 -500 {lab=pbias}
N 600 -470 600 -400 {lab=t1}
N 400 -400 600 -400 {lab=t1}
N 600 -400 800 -400 {lab=t1}
N 400 -400 400 -320 {lab=t1}
N 300 -320 360 -320 {lab=inp}
N 800 -400 800 -320 {lab=t1}
N 840 -320 900 -320 {lab=inn}
N 400 60 400 140 {lab=vss}
N 800 60 800 140 {lab=vss}
N 440 60 600 60 {lab=ncm}
N 600 60 760 60 {lab=ncm}
N 400 -290 400 -250 {lab=o1p}
N 400 -250 400 0 {lab=o1p}
N 400 0 400 30 {lab=o1p}
N 800 -290 800 -250 {lab=o1n}
N 800 -250 800 0 {lab=o1n}
N 800 0 800 30 {lab=o1n}
N 0 60 0 140 {lab=vss}
N 1200 60 1200 140 {lab=vss}
N 100 0 400 0 {lab=o1p}
N 100 0 100 60 {lab=o1p}
N 40 60 100 60 {lab=o1p}
N 800 0 1100 0 {lab=o1n}
N 1100 0 1100 60 {lab=o1n}
N 1100 60 1160 60 {lab=o1n}
N 0 -560 0 -500 {lab=vdd}
N -60 -500 -40 -500 {lab=pbias}
N 1200 -560 1200 -500 {lab=vdd}
N 1240 -500 1260 -500 {lab=pbias}
N -60 -560 0 -560 {lab=vdd}
N 0 -560 600 -560 {lab=vdd}
N 600 -560 1200 -560 {lab=vdd}
N 0 -470 0 -40 {lab=outp}
N 0 -40 0 -10 {lab=outp}
N 0 -10 0 30 {lab=outp}
N 1200 -470 1200 -40 {lab=outn}
N 1200 -40 1200 -10 {lab=outn}
N 1200 -10 1200 30 {lab=outn}
N 200 -250 200 -230 {lab=o1p}
N 200 -250 400 -250 {lab=o1p}
N 200 -170 200 -130 {lab=ncp}
N 200 -70 200 -40 {lab=outp}
N 0 -40 200 -40 {lab=outp}
N 1000 -250 1000 -230 {lab=o1n}
N 800 -250 1000 -250 {lab=o1n}
N 1000 -170 1000 -130 {lab=ncn}
N 1000 -70 1000 -40 {lab=outn}
N 1000 -40 1200 -40 {lab=outn}
N -200 60 -200 140 {lab=vss}
N -260 60 -240 60 {lab=enb}
N 1400 60 1400 140 {lab=vss}
N 1440 60 1460 60 {lab=enb}
N -200 -10 0 -10 {lab=outp}
N -340 -10 -200 -10 {lab=outp}
N -420 -10 -340 -10 {lab=outp}
N -200 -10 -200 30 {lab=outp}
N 1200 -10 1400 -10 {lab=outn}
N 1400 -10 1540 -10 {lab=outn}
N 1540 -10 1620 -10 {lab=outn}
N 1400 -10 1400 30 {lab=outn}
N -200 140 0 140 {lab=vss}
N 0 140 400 140 {lab=vss}
N 400 140 800 140 {lab=vss}
N 800 140 1200 140 {lab=vss}
N 1200 140 1400 140 {lab=vss}
N 400 270 400 320 {lab=vdd}
N 440 320 460 320 {lab=pbias}
N 400 350 400 400 {lab=tc}
N 200 400 400 400 {lab=tc}
N 400 400 500 400 {lab=tc}
N 500 400 700 400 {lab=tc}
N 700 400 1050 400 {lab=tc}
N 200 400 200 460 {lab=tc}
N 1050 400 1050 460 {lab=tc}
N 500 400 500 460 {lab=tc}
N 700 400 700 460 {lab=tc}
N -340 -10 -340 460 {lab=outp}
N -340 460 160 460 {lab=outp}
N 1540 -10 1540 460 {lab=outn}
N 1090 460 1540 460 {lab=outn}
N 540 460 660 460 {lab=vcm}
N 500 490 500 520 {lab=ar}
N 500 520 550 520 {lab=ar}
N 550 520 700 520 {lab=ar}
N 700 490 700 520 {lab=ar}
N 200 490 200 540 {lab=as}
N 200 540 1050 540 {lab=as}
N 1050 490 1050 540 {lab=as}
N 1050 540 1050 590 {lab=as}
N 1050 620 1140 620 {lab=vdd}
N 550 520 550 590 {lab=ar}
N 460 620 550 620 {lab=vdd}
N 590 620 1010 620 {lab=vcm}
N 550 880 550 980 {lab=vss}
N 1050 880 1050 980 {lab=vss}
N 460 760 550 760 {lab=vss}
N 1050 760 1140 760 {lab=vss}
N 550 790 550 850 {lab=d1}
N 1050 790 1050 850 {lab=m1}
N 550 650 550 680 {lab=dr}
N 550 680 550 700 {lab=dr}
N 550 700 550 730 {lab=dr}
N 550 680 800 680 {lab=dr}
N 800 680 800 760 {lab=dr}
N 800 760 800 880 {lab=dr}
N 590 760 800 760 {lab=dr}
N 800 760 1010 760 {lab=dr}
N 590 880 800 880 {lab=dr}
N 800 880 1010 880 {lab=dr}
N 1050 650 1050 700 {lab=ncm}
N 1050 700 1050 730 {lab=ncm}
N 600 60 600 200 {lab=ncm}
N 600 200 1200 200 {lab=ncm}
N 1200 200 1200 700 {lab=ncm}
N 1050 700 1200 700 {lab=ncm}
N 1200 700 1330 700 {lab=ncm}
N 1330 700 1330 730 {lab=ncm}
N 1330 790 1330 830 {lab=nz}
N 1350 260 1350 310 {lab=vss}
N 1200 200 1350 200 {lab=ncm}
N 1350 200 1350 230 {lab=ncm}
N 1290 260 1310 260 {lab=enb}
N 300 760 300 980 {lab=vss}
N 300 700 550 700 {lab=dr}
N 300 700 300 730 {lab=dr}
N 240 760 260 760 {lab=enb}
N 300 980 550 980 {lab=vss}
N 550 980 1050 980 {lab=vss}
N 1050 980 1330 980 {lab=vss}
N 1330 890 1330 980 {lab=vss}
C {iopin.sym} -420 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -420 -610 0 1 {name=p2 lab=vss}
C {iopin.sym} -420 -580 0 1 {name=p3 lab=en}
C {iopin.sym} -420 -550 0 1 {name=p4 lab=enb}
C {iopin.sym} -420 -520 0 1 {name=p5 lab=pbias}
C {iopin.sym} -420 -490 0 1 {name=p6 lab=vcm}
C {iopin.sym} 300 -320 0 1 {name=p7 lab=inp}
C {iopin.sym} 900 -320 0 0 {name=p8 lab=inn}
C {iopin.sym} -420 -10 0 1 {name=p9 lab=outp}
C {iopin.sym} 1620 -10 0 0 {name=p10 lab=outn}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -500 0 0 {name=M5 l=2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -500 0 0 {name=l1 lab=pbias}
C {lab_wire.sym} 500 -400 0 0 {name=l2 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -320 0 0 {name=M1 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -320 0 1 {name=M2 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 1 {name=M3 l=6u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 60 0 0 {name=M4 l=6u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 500 60 0 0 {name=l3 lab=ncm}
C {lab_wire.sym} 400 -120 0 0 {name=l4 lab=o1p}
C {lab_wire.sym} 800 -120 0 0 {name=l5 lab=o1n}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 60 0 1 {name=M6 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 60 0 0 {name=M7 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -500 0 0 {name=M8 l=2u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -500 0 0 {name=l6 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -500 0 1 {name=M9 l=2u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -500 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} -60 -560 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 -200 0 1 {name=R1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 200 -150 3 0 {name=l9 lab=ncp}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=R2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1000 -150 3 0 {name=l10 lab=ncn}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 1 {name=M10 l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 60 0 0 {name=l11 lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 460 0 0 {name=M11 l=4u w=0.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 60 0 1 {name=l12 lab=enb}
C {lab_pin.sym} -200 140 0 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1070 460 0 1 {name=M12 l=4u w=0.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 270 1 0 {name=l14 lab=vdd}
C {lab_pin.sym} 460 320 0 1 {name=l15 lab=pbias}
C {lab_wire.sym} 300 400 0 0 {name=l16 lab=tc}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 460 0 1 {name=M13 l=4u w=0.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 460 0 0 {name=M14 l=4u w=0.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1030 620 0 0 {name=M15 l=10u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 570 620 0 1 {name=M16 l=10u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 600 460 0 0 {name=l17 lab=vcm}
C {lab_wire.sym} 630 520 0 0 {name=l18 lab=ar}
C {lab_wire.sym} 300 540 0 0 {name=l19 lab=as}
C {sg13g2_pr/sg13_hv_nmos.sym} 570 760 0 1 {name=M17 l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 620 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 570 880 0 1 {name=M18 l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 620 0 0 {name=l21 lab=vdd}
C {lab_wire.sym} 800 620 0 0 {name=l22 lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 760 0 0 {name=M19 l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 880 0 0 {name=M20 l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1330 760 0 0 {name=R3 w=0.5e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1330 860 0 0 {name=C3[11:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 760 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1140 760 0 1 {name=l24 lab=vss}
C {lab_wire.sym} 550 820 0 0 {name=l25 lab=d1}
C {lab_wire.sym} 1050 820 0 0 {name=l26 lab=m1}
C {lab_wire.sym} 680 760 0 0 {name=l27 lab=dr}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 60 0 0 {name=M21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 60 0 1 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1330 810 3 0 {name=l28 lab=nz}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 260 0 0 {name=M23 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1290 260 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 1350 310 3 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 760 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 760 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 300 980 0 0 {name=l32 lab=vss}
