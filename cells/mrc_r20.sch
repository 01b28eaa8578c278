v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Czarnul cross-coupled MOS resistor, 20 R0 per side} -220 -220 0 0 0.4 0.4 {}
T {Each device is a stack of four 7.8 um devices on one gate, because the model ends at L = 10 um.
W = 0.55 um rather than 0.5 um makes up the narrow-channel loss of the stack, so 20 R0 lands within 0.5%
at every corner (bench mrc, ratio20); w0 L^2 / (mu Vov2) is about 0.08 at L = 31.2 um in all} -220 600 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=ap}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=an}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=bp}
C {iopin.sym} -200 -30 0 0 {name=p4 lab=bn}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vc1}
C {iopin.sym} -200 30 0 0 {name=p6 lab=vc2}
C {iopin.sym} -200 60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1A l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ap}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vc1}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=m1_1}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=M1B l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l5 lab=m1_1}
C {lab_pin.sym} 80 150 0 0 {name=l6 lab=vc1}
C {lab_pin.sym} 120 180 0 1 {name=l7 lab=m1_2}
C {lab_pin.sym} 120 150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=M1C l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l9 lab=m1_2}
C {lab_pin.sym} 80 300 0 0 {name=l10 lab=vc1}
C {lab_pin.sym} 120 330 0 1 {name=l11 lab=m1_3}
C {lab_pin.sym} 120 300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 450 0 0 {name=M1D l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l13 lab=m1_3}
C {lab_pin.sym} 80 450 0 0 {name=l14 lab=vc1}
C {lab_pin.sym} 120 480 0 1 {name=l15 lab=bp}
C {lab_pin.sym} 120 450 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2A l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=an}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=vc1}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=m2_1}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=M2B l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l21 lab=m2_1}
C {lab_pin.sym} 280 150 0 0 {name=l22 lab=vc1}
C {lab_pin.sym} 320 180 0 1 {name=l23 lab=m2_2}
C {lab_pin.sym} 320 150 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M2C l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=m2_2}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=vc1}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=m2_3}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 450 0 0 {name=M2D l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l29 lab=m2_3}
C {lab_pin.sym} 280 450 0 0 {name=l30 lab=vc1}
C {lab_pin.sym} 320 480 0 1 {name=l31 lab=bn}
C {lab_pin.sym} 320 450 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M3A l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l33 lab=ap}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=vc2}
C {lab_pin.sym} 520 30 0 1 {name=l35 lab=m3_1}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=M3B l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l37 lab=m3_1}
C {lab_pin.sym} 480 150 0 0 {name=l38 lab=vc2}
C {lab_pin.sym} 520 180 0 1 {name=l39 lab=m3_2}
C {lab_pin.sym} 520 150 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=M3C l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l41 lab=m3_2}
C {lab_pin.sym} 480 300 0 0 {name=l42 lab=vc2}
C {lab_pin.sym} 520 330 0 1 {name=l43 lab=m3_3}
C {lab_pin.sym} 520 300 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 450 0 0 {name=M3D l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l45 lab=m3_3}
C {lab_pin.sym} 480 450 0 0 {name=l46 lab=vc2}
C {lab_pin.sym} 520 480 0 1 {name=l47 lab=bn}
C {lab_pin.sym} 520 450 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M4A l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l49 lab=an}
C {lab_pin.sym} 680 0 0 0 {name=l50 lab=vc2}
C {lab_pin.sym} 720 30 0 1 {name=l51 lab=m4_1}
C {lab_pin.sym} 720 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=M4B l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l53 lab=m4_1}
C {lab_pin.sym} 680 150 0 0 {name=l54 lab=vc2}
C {lab_pin.sym} 720 180 0 1 {name=l55 lab=m4_2}
C {lab_pin.sym} 720 150 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=M4C l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l57 lab=m4_2}
C {lab_pin.sym} 680 300 0 0 {name=l58 lab=vc2}
C {lab_pin.sym} 720 330 0 1 {name=l59 lab=m4_3}
C {lab_pin.sym} 720 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 450 0 0 {name=M4D l=7.8u w=1.19u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l61 lab=m4_3}
C {lab_pin.sym} 680 450 0 0 {name=l62 lab=vc2}
C {lab_pin.sym} 720 480 0 1 {name=l63 lab=bp}
C {lab_pin.sym} 720 450 0 1 {name=l64 lab=vss}
