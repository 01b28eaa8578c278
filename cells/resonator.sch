v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resonator: two integrators in a loop, R0 and C} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=rstb}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=pbias}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vc1}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vc2}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=sump}
C {iopin.sym} -400 0 0 0 {name=p11 lab=sumn}
C {iopin.sym} -400 30 0 0 {name=p12 lab=xp}
C {iopin.sym} -400 60 0 0 {name=p13 lab=xn}
T {first integrator, output x} 200 -260 0 0 0.3 0.3 {}
C {ota.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 380 -140 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 420 -140 0 1 {name=l2 lab=pbias}
C {lab_pin.sym} 380 140 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 300 60 0 0 {name=l4 lab=en}
C {lab_pin.sym} 300 90 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 300 -60 0 0 {name=l7 lab=sump}
C {lab_pin.sym} 300 -30 0 0 {name=l8 lab=sumn}
C {lab_pin.sym} 500 -60 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 500 -30 0 1 {name=l10 lab=xn}
T {second integrator, output y} 200 340 0 0 0.3 0.3 {}
C {ota.sym} 400 600 0 0 {name=x2}
C {lab_pin.sym} 380 460 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 460 0 1 {name=l12 lab=pbias}
C {lab_pin.sym} 380 740 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 300 660 0 0 {name=l14 lab=en}
C {lab_pin.sym} 300 690 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 300 630 0 0 {name=l16 lab=vcm}
C {lab_pin.sym} 300 540 0 0 {name=l17 lab=ysump}
C {lab_pin.sym} 300 570 0 0 {name=l18 lab=ysumn}
C {lab_pin.sym} 500 540 0 1 {name=l19 lab=yp}
C {lab_pin.sym} 500 570 0 1 {name=l20 lab=yn}
T {loop resistors; the crossed return closes the loop with one inversion} 800 -260 0 0 0.3 0.3 {}
C {mrc_r1.sym} 1000 0 0 0 {name=x3}
C {lab_pin.sym} 920 -60 0 0 {name=l21 lab=xp}
C {lab_pin.sym} 920 -30 0 0 {name=l22 lab=xn}
C {lab_pin.sym} 1080 -60 0 1 {name=l23 lab=ysump}
C {lab_pin.sym} 1080 -30 0 1 {name=l24 lab=ysumn}
C {lab_pin.sym} 920 30 0 0 {name=l25 lab=vc1}
C {lab_pin.sym} 920 60 0 0 {name=l26 lab=vc2}
C {lab_pin.sym} 920 90 0 0 {name=l27 lab=vss}
C {mrc_r1.sym} 1000 600 0 0 {name=x4}
C {lab_pin.sym} 920 540 0 0 {name=l28 lab=yn}
C {lab_pin.sym} 920 570 0 0 {name=l29 lab=yp}
C {lab_pin.sym} 1080 540 0 1 {name=l30 lab=sump}
C {lab_pin.sym} 1080 570 0 1 {name=l31 lab=sumn}
C {lab_pin.sym} 920 630 0 0 {name=l32 lab=vc1}
C {lab_pin.sym} 920 660 0 0 {name=l33 lab=vc2}
C {lab_pin.sym} 920 690 0 0 {name=l34 lab=vss}
T {integrating capacitors with their lead resistors} 1400 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=R1 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -130 0 1 {name=l35 lab=sump}
C {lab_pin.sym} 1500 -70 0 1 {name=l36 lab=zxp}
T {Rz, 277 ohm at typical, set in the whole filter for
the gain at f0 with C and the OTA in place; the
lead follows the lag because wt and 1/Rz
both go as 1/rppd} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=C1[35:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l37 lab=zxp}
C {lab_pin.sym} 1500 130 0 1 {name=l38 lab=xn}
T {C = 21.7 pF: R0 C = 1/(2 pi 100 kHz) with
R0 = 73.4 kohm; sixteen 30 um units, the
largest the kit's MIM generator draws, in a
common-centroid array; bottom plate on the
OTA output, away from the summing node} 1440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=R2 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l39 lab=sumn}
C {lab_pin.sym} 1800 -70 0 1 {name=l40 lab=zxn}
T {matches R1} 1740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=C2[35:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l41 lab=zxn}
C {lab_pin.sym} 1800 130 0 1 {name=l42 lab=xp}
T {matches C1} 1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R3 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 1 {name=l43 lab=ysump}
C {lab_pin.sym} 1500 530 0 1 {name=l44 lab=zyp}
T {matches R1} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 700 0 0 {name=C3[35:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 1 {name=l45 lab=zyp}
C {lab_pin.sym} 1500 730 0 1 {name=l46 lab=yn}
T {matches C1} 1440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=R4 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 1 {name=l47 lab=ysumn}
C {lab_pin.sym} 1800 530 0 1 {name=l48 lab=zyn}
T {matches R1} 1740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=C4[35:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 1 {name=l49 lab=zyn}
C {lab_pin.sym} 1800 730 0 1 {name=l50 lab=yp}
T {matches C1} 1740 750 0 0 0.2 0.2 {}
T {reset: every capacitor shorted while rstb is low} 200 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1050 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 280 1050 0 0 {name=l52 lab=rstb}
C {lab_pin.sym} 320 1080 0 1 {name=l53 lab=rst}
C {lab_pin.sym} 320 1050 0 1 {name=l54 lab=vdd}
T {L at the 3.3 V VGS rating length} 240 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1250 0 0 {name=M2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l55 lab=rst}
C {lab_pin.sym} 280 1250 0 0 {name=l56 lab=rstb}
C {lab_pin.sym} 320 1280 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 320 1250 0 1 {name=l58 lab=vss}
T {same} 240 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1050 0 0 {name=M3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l59 lab=sump}
C {lab_pin.sym} 580 1050 0 0 {name=l60 lab=rst}
C {lab_pin.sym} 620 1080 0 1 {name=l61 lab=xn}
C {lab_pin.sym} 620 1050 0 1 {name=l62 lab=vss}
T {about 3 kohm on, 66 ns with C;
small, so it adds little to the sum node} 540 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1050 0 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1020 0 1 {name=l63 lab=sumn}
C {lab_pin.sym} 880 1050 0 0 {name=l64 lab=rst}
C {lab_pin.sym} 920 1080 0 1 {name=l65 lab=xp}
C {lab_pin.sym} 920 1050 0 1 {name=l66 lab=vss}
T {matches M3} 840 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1050 0 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l67 lab=ysump}
C {lab_pin.sym} 1180 1050 0 0 {name=l68 lab=rst}
C {lab_pin.sym} 1220 1080 0 1 {name=l69 lab=yn}
C {lab_pin.sym} 1220 1050 0 1 {name=l70 lab=vss}
T {matches M3} 1140 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1050 0 0 {name=M6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 1 {name=l71 lab=ysumn}
C {lab_pin.sym} 1480 1050 0 0 {name=l72 lab=rst}
C {lab_pin.sym} 1520 1080 0 1 {name=l73 lab=yp}
C {lab_pin.sym} 1520 1050 0 1 {name=l74 lab=vss}
T {matches M3} 1440 1095 0 0 0.2 0.2 {}
