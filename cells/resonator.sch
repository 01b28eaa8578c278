v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resonator: two integrators in a loop, R0 and C} -420 -980 0 0 0.4 0.4 {}
T {first integrator, output x} -140 -262 0 0 0.3 0.3 {}
T {second integrator, output y} 1110 -262 0 0 0.3 0.3 {}
T {loop resistors; the crossed return closes the loop with one inversion} 330 650 0 0 0.3 0.3 {}
T {integrating capacitors with their lead resistors} -200 -760 0 0 0.3 0.3 {}
T {Rz, 123 ohm at typical: the 277 ohm set in the whole
filter for the gain at f0, times 16/36 with C; the
lead follows the lag because wt and 1/Rz
both go as 1/rppd} -560 -570 0 0 0.2 0.2 {}
T {C = 48.8 pF: R0 C = 1/(2 pi 100 kHz) with
R0 = 32.7 kohm; thirty-six 30 um units, the
largest the kit's MIM generator draws, in a
common-centroid array; bottom plate on the
OTA output, away from the summing node} 220 -700 0 0 0.2 0.2 {}
T {matches R1} -420 -318 0 0 0.2 0.2 {}
T {matches C1} 40 -432 0 0 0.2 0.2 {}
T {matches R1} 850 -570 0 0 0.2 0.2 {}
T {matches C1} 1290 -632 0 0 0.2 0.2 {}
T {matches R1} 830 -318 0 0 0.2 0.2 {}
T {matches C1} 1290 -432 0 0 0.2 0.2 {}
T {reset: every capacitor shorted while rstb is low} -420 950 0 0 0.3 0.3 {}
T {L at the 3.3 V VGS rating length} 20 700 0 0 0.2 0.2 {}
T {same} 20 840 0 0 0.2 0.2 {}
T {about 3 kohm on, 66 ns with C;
small, so it adds little to the sum node} 220 300 0 0 0.2 0.2 {}
T {matches M3} 0 455 0 0 0.2 0.2 {}
T {matches M3} 1100 300 0 0 0.2 0.2 {}
T {matches M3} 1230 455 0 0 0.2 0.2 {}
N -420 -60 -300 -60 {lab=sump}
N -300 -60 -170 -60 {lab=sump}
N -170 -60 -100 -60 {lab=sump}
N -300 -60 -300 280 {lab=sump}
N -300 280 -300 560 {lab=sump}
N -300 560 570 560 {lab=sump}
N -170 -440 -170 -60 {lab=sump}
N -260 -330 -260 -30 {lab=sumn}
N -260 -30 -260 440 {lab=sumn}
N -260 440 -260 530 {lab=sumn}
N -260 530 570 530 {lab=sumn}
N -260 -30 -100 -30 {lab=sumn}
N -260 530 -260 600 {lab=sumn}
N -420 600 -260 600 {lab=sumn}
N 100 -60 150 -60 {lab=xp}
N 150 -60 450 -60 {lab=xp}
N 450 -60 570 -60 {lab=xp}
N 150 -400 150 -60 {lab=xp}
N 150 -60 150 440 {lab=xp}
N 450 -160 450 -60 {lab=xp}
N 450 -160 520 -160 {lab=xp}
N 100 -30 200 -30 {lab=xn}
N 200 -30 490 -30 {lab=xn}
N 490 -30 570 -30 {lab=xn}
N 200 -600 200 -30 {lab=xn}
N 200 -30 200 280 {lab=xn}
N 490 -120 490 -30 {lab=xn}
N 490 -120 520 -120 {lab=xn}
N 730 -60 1080 -60 {lab=ysump}
N 1080 -60 1150 -60 {lab=ysump}
N 1080 -440 1080 -60 {lab=ysump}
N 1080 -60 1080 280 {lab=ysump}
N 730 -30 990 -30 {lab=ysumn}
N 990 -30 1150 -30 {lab=ysumn}
N 990 -330 990 -30 {lab=ysumn}
N 990 -30 990 440 {lab=ysumn}
N 1350 -60 1450 -60 {lab=yp}
N 1450 -400 1450 -60 {lab=yp}
N 1450 -60 1450 440 {lab=yp}
N 1450 440 1450 530 {lab=yp}
N 730 530 1450 530 {lab=yp}
N 1350 -30 1400 -30 {lab=yn}
N 1400 -600 1400 -30 {lab=yn}
N 1400 -30 1400 280 {lab=yn}
N 1400 280 1400 560 {lab=yn}
N 730 560 1400 560 {lab=yn}
N -170 -600 -170 -500 {lab=zxp}
N -170 -600 -30 -600 {lab=zxp}
N 30 -600 200 -600 {lab=xn}
N -260 -400 -260 -390 {lab=zxn}
N -260 -400 -30 -400 {lab=zxn}
N 30 -400 150 -400 {lab=xp}
N 1080 -600 1080 -500 {lab=zyp}
N 1080 -600 1220 -600 {lab=zyp}
N 1280 -600 1400 -600 {lab=yn}
N 990 -400 990 -390 {lab=zyn}
N 990 -400 1220 -400 {lab=zyn}
N 1280 -400 1450 -400 {lab=yp}
N 50 200 50 280 {lab=vss}
N 50 320 50 340 {lab=rst}
N -300 280 20 280 {lab=sump}
N 80 280 200 280 {lab=xn}
N -50 360 -50 440 {lab=vss}
N -50 480 -50 500 {lab=rst}
N -260 440 -80 440 {lab=sumn}
N -20 440 150 440 {lab=xp}
N 1310 200 1310 280 {lab=vss}
N 1310 320 1310 340 {lab=rst}
N 1080 280 1280 280 {lab=ysump}
N 1340 280 1400 280 {lab=yn}
N 1180 360 1180 440 {lab=vss}
N 1180 480 1180 500 {lab=rst}
N 990 440 1150 440 {lab=ysumn}
N 1210 440 1450 440 {lab=yp}
N -100 670 -100 720 {lab=vdd}
N -100 840 -100 890 {lab=vss}
N -420 780 -200 780 {lab=rstb}
N -200 720 -140 720 {lab=rstb}
N -200 720 -200 780 {lab=rstb}
N -200 780 -200 840 {lab=rstb}
N -200 840 -140 840 {lab=rstb}
N -100 750 -100 780 {lab=rst}
N -100 780 -100 810 {lab=rst}
N -100 780 -20 780 {lab=rst}
C {iopin.sym} -420 -860 0 1 {name=p1 lab=vdd}
C {iopin.sym} -420 -830 0 1 {name=p2 lab=vss}
C {iopin.sym} -420 -800 0 1 {name=p3 lab=en}
C {iopin.sym} -420 -770 0 1 {name=p4 lab=enb}
C {iopin.sym} -420 780 0 1 {name=p5 lab=rstb}
C {iopin.sym} -420 -740 0 1 {name=p6 lab=pbias}
C {iopin.sym} -420 -710 0 1 {name=p7 lab=vcm}
C {iopin.sym} -420 -680 0 1 {name=p8 lab=vc1}
C {iopin.sym} -420 -650 0 1 {name=p9 lab=vc2}
C {iopin.sym} -420 -60 0 1 {name=p10 lab=sump}
C {iopin.sym} -420 600 0 1 {name=p11 lab=sumn}
C {iopin.sym} 520 -160 0 0 {name=p12 lab=xp}
C {iopin.sym} 520 -120 0 0 {name=p13 lab=xn}
C {ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -20 -140 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -140 1 0 {name=l2 lab=pbias}
C {lab_pin.sym} -20 140 3 0 {name=l3 lab=vss}
C {lab_pin.sym} -100 30 0 0 {name=l4 lab=vcm}
C {lab_pin.sym} -100 60 0 0 {name=l5 lab=en}
C {lab_pin.sym} -100 90 0 0 {name=l6 lab=enb}
C {ota.sym} 1250 0 0 0 {name=x2}
C {lab_pin.sym} 1230 -140 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1270 -140 1 0 {name=l8 lab=pbias}
C {lab_pin.sym} 1230 140 3 0 {name=l9 lab=vss}
C {lab_pin.sym} 1150 30 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 1150 60 0 0 {name=l11 lab=en}
C {lab_pin.sym} 1150 90 0 0 {name=l12 lab=enb}
C {mrc_r1.sym} 650 0 0 0 {name=x3}
C {lab_pin.sym} 570 30 0 0 {name=l13 lab=vc1}
C {lab_pin.sym} 570 60 0 0 {name=l14 lab=vc2}
C {lab_pin.sym} 570 90 0 0 {name=l15 lab=vss}
C {mrc_r1.sym} 650 500 2 0 {name=x4}
C {lab_pin.sym} 730 470 0 1 {name=l16 lab=vc1}
C {lab_pin.sym} 730 440 0 1 {name=l17 lab=vc2}
C {lab_pin.sym} 730 410 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 850 -60 0 0 {name=l19 lab=ysump}
C {lab_wire.sym} 850 -30 0 0 {name=l20 lab=ysumn}
C {lab_wire.sym} 1000 530 0 0 {name=l21 lab=yp}
C {lab_wire.sym} 1000 560 0 0 {name=l22 lab=yn}
C {sg13g2_pr/rppd.sym} -170 -470 2 0 {name=R1 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -600 3 1 {name=C1[35:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_wire.sym} -80 -600 0 0 {name=l23 lab=zxp}
C {sg13g2_pr/rppd.sym} -260 -360 2 0 {name=R2 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -400 3 1 {name=C2[35:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_wire.sym} -80 -400 0 0 {name=l24 lab=zxn}
C {sg13g2_pr/rppd.sym} 1080 -470 2 0 {name=R3 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1250 -600 3 1 {name=C3[35:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1170 -600 0 0 {name=l25 lab=zyp}
C {sg13g2_pr/rppd.sym} 990 -360 2 0 {name=R4 w=9e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1250 -400 3 1 {name=C4[35:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1170 -400 0 0 {name=l26 lab=zyn}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 720 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 50 200 1 0 {name=l27 lab=vss}
C {lab_pin.sym} 50 340 3 0 {name=l28 lab=rst}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 840 0 0 {name=M2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -50 360 1 0 {name=l29 lab=vss}
C {lab_pin.sym} -50 500 3 0 {name=l30 lab=rst}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 300 3 0 {name=M3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 200 1 0 {name=l31 lab=vss}
C {lab_pin.sym} 1310 340 3 0 {name=l32 lab=rst}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 460 3 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 360 1 0 {name=l33 lab=vss}
C {lab_pin.sym} 1180 500 3 0 {name=l34 lab=rst}
C {sg13g2_pr/sg13_hv_nmos.sym} 1310 300 3 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 670 1 0 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 460 3 0 {name=M6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 890 3 0 {name=l36 lab=vss}
C {lab_pin.sym} -20 780 0 1 {name=l37 lab=rst}
