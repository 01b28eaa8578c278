v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Czarnul cross-coupled MOS resistor, 20 R0 per side} -260 -200 0 0 0.4 0.4 {}
T {Each device is a stack of four 7.8 um devices on one gate, because the model ends at L = 10 um.
W = 1.19 um rather than 1.08 um makes up the narrow-channel loss of the stack, so 20 R0 lands within 0.5%
(bench mrc at typical, ratio20); w0 L^2 / (mu Vov2) is about 0.08 at L = 31.2 um in all} -260 800 0 0 0.25 0.25 {}
N -160 0 -100 0 {lab=ap}
N -100 0 -30 0 {lab=ap}
N -100 0 -100 200 {lab=ap}
N -100 200 -30 200 {lab=ap}
N -160 600 -100 600 {lab=an}
N -100 600 -30 600 {lab=an}
N -100 400 -100 600 {lab=an}
N -100 400 -30 400 {lab=an}
N 450 0 550 0 {lab=bp}
N 550 0 610 0 {lab=bp}
N 550 0 550 400 {lab=bp}
N 450 400 550 400 {lab=bp}
N 450 600 510 600 {lab=bn}
N 510 600 610 600 {lab=bn}
N 510 200 510 600 {lab=bn}
N 450 200 510 200 {lab=bn}
N 0 -80 0 0 {lab=vss}
N 0 40 0 60 {lab=vc1}
N 30 0 110 0 {lab=m1_1}
N 140 -80 140 0 {lab=vss}
N 140 40 140 60 {lab=vc1}
N 170 0 250 0 {lab=m1_2}
N 280 -80 280 0 {lab=vss}
N 280 40 280 60 {lab=vc1}
N 310 0 390 0 {lab=m1_3}
N 420 -80 420 0 {lab=vss}
N 420 40 420 60 {lab=vc1}
N 0 -80 140 -80 {lab=vss}
N 140 -80 280 -80 {lab=vss}
N 280 -80 420 -80 {lab=vss}
N -40 60 0 60 {lab=vc1}
N 0 60 140 60 {lab=vc1}
N 140 60 280 60 {lab=vc1}
N 280 60 420 60 {lab=vc1}
N 0 520 0 600 {lab=vss}
N 0 640 0 660 {lab=vc1}
N 30 600 110 600 {lab=m2_1}
N 140 520 140 600 {lab=vss}
N 140 640 140 660 {lab=vc1}
N 170 600 250 600 {lab=m2_2}
N 280 520 280 600 {lab=vss}
N 280 640 280 660 {lab=vc1}
N 310 600 390 600 {lab=m2_3}
N 420 520 420 600 {lab=vss}
N 420 640 420 660 {lab=vc1}
N 0 520 140 520 {lab=vss}
N 140 520 280 520 {lab=vss}
N 280 520 420 520 {lab=vss}
N -40 660 0 660 {lab=vc1}
N 0 660 140 660 {lab=vc1}
N 140 660 280 660 {lab=vc1}
N 280 660 420 660 {lab=vc1}
N 0 120 0 200 {lab=vss}
N 0 240 0 260 {lab=vc2}
N 30 200 110 200 {lab=m3_1}
N 140 120 140 200 {lab=vss}
N 140 240 140 260 {lab=vc2}
N 170 200 250 200 {lab=m3_2}
N 280 120 280 200 {lab=vss}
N 280 240 280 260 {lab=vc2}
N 310 200 390 200 {lab=m3_3}
N 420 120 420 200 {lab=vss}
N 420 240 420 260 {lab=vc2}
N 0 120 140 120 {lab=vss}
N 140 120 280 120 {lab=vss}
N 280 120 420 120 {lab=vss}
N -40 260 0 260 {lab=vc2}
N 0 260 140 260 {lab=vc2}
N 140 260 280 260 {lab=vc2}
N 280 260 420 260 {lab=vc2}
N 0 320 0 400 {lab=vss}
N 0 440 0 460 {lab=vc2}
N 30 400 110 400 {lab=m4_1}
N 140 320 140 400 {lab=vss}
N 140 440 140 460 {lab=vc2}
N 170 400 250 400 {lab=m4_2}
N 280 320 280 400 {lab=vss}
N 280 440 280 460 {lab=vc2}
N 310 400 390 400 {lab=m4_3}
N 420 320 420 400 {lab=vss}
N 420 440 420 460 {lab=vc2}
N 0 320 140 320 {lab=vss}
N 140 320 280 320 {lab=vss}
N 280 320 420 320 {lab=vss}
N -40 460 0 460 {lab=vc2}
N 0 460 140 460 {lab=vc2}
N 140 460 280 460 {lab=vc2}
N 280 460 420 460 {lab=vc2}
C {iopin.sym} -160 0 0 1 {name=p1 lab=ap}
C {iopin.sym} -160 600 0 1 {name=p2 lab=an}
C {iopin.sym} 610 0 0 0 {name=p3 lab=bp}
C {iopin.sym} 610 600 0 0 {name=p4 lab=bn}
C {iopin.sym} -160 700 0 1 {name=p5 lab=vc1}
C {iopin.sym} -160 730 0 1 {name=p6 lab=vc2}
C {iopin.sym} -160 760 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 3 0 {name=M1A l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 20 3 0 {name=M1B l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 0 0 0 {name=l1 lab=m1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 20 3 0 {name=M1C l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 240 0 0 0 {name=l2 lab=m1_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 20 3 0 {name=M1D l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 380 0 0 0 {name=l3 lab=m1_3}
C {lab_pin.sym} 0 -80 1 0 {name=l4 lab=vss}
C {lab_pin.sym} -40 60 0 0 {name=l5 lab=vc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 3 0 {name=M2A l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 620 3 0 {name=M2B l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 600 0 0 {name=l6 lab=m2_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 620 3 0 {name=M2C l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 240 600 0 0 {name=l7 lab=m2_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 620 3 0 {name=M2D l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 380 600 0 0 {name=l8 lab=m2_3}
C {lab_pin.sym} 0 520 1 0 {name=l9 lab=vss}
C {lab_pin.sym} -40 660 0 0 {name=l10 lab=vc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 3 0 {name=M3A l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 220 3 0 {name=M3B l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 200 0 0 {name=l11 lab=m3_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 220 3 0 {name=M3C l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 240 200 0 0 {name=l12 lab=m3_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 220 3 0 {name=M3D l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 380 200 0 0 {name=l13 lab=m3_3}
C {lab_pin.sym} 0 120 1 0 {name=l14 lab=vss}
C {lab_pin.sym} -40 260 0 0 {name=l15 lab=vc2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 3 0 {name=M4A l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 420 3 0 {name=M4B l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 400 0 0 {name=l16 lab=m4_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 420 3 0 {name=M4C l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 240 400 0 0 {name=l17 lab=m4_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 3 0 {name=M4D l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 380 400 0 0 {name=l18 lab=m4_3}
C {lab_pin.sym} 0 320 1 0 {name=l19 lab=vss}
C {lab_pin.sym} -40 460 0 0 {name=l20 lab=vc2}
