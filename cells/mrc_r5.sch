v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Czarnul cross-coupled MOS resistor, 5 R0 per side} -220 -220 0 0 0.4 0.4 {}
T {Each device is a stack of two 7.8 um devices on one gate, because the model ends at L = 10 um.
W = 1.065 um rather than 1 um makes up the narrow-channel loss of the stack, so 5 R0 lands within 0.4%
at every corner (bench mrc, ratio5); L = 15.6 um in all keeps the channel RC negligible, W L = 17 um^2} -220 300 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=ap}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=an}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=bp}
C {iopin.sym} -200 -30 0 0 {name=p4 lab=bn}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vc1}
C {iopin.sym} -200 30 0 0 {name=p6 lab=vc2}
C {iopin.sym} -200 60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1A l=7.8u w=2.275u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ap}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vc1}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=m1_1}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=M1B l=7.8u w=2.275u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l5 lab=m1_1}
C {lab_pin.sym} 80 150 0 0 {name=l6 lab=vc1}
C {lab_pin.sym} 120 180 0 1 {name=l7 lab=bp}
C {lab_pin.sym} 120 150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2A l=7.8u w=2.275u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=an}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=vc1}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=m2_1}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=M2B l=7.8u w=2.275u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=m2_1}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=vc1}
C {lab_pin.sym} 320 180 0 1 {name=l15 lab=bn}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M3A l=7.8u w=2.275u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=ap}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=vc2}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=m3_1}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=M3B l=7.8u w=2.275u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l21 lab=m3_1}
C {lab_pin.sym} 480 150 0 0 {name=l22 lab=vc2}
C {lab_pin.sym} 520 180 0 1 {name=l23 lab=bn}
C {lab_pin.sym} 520 150 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M4A l=7.8u w=2.275u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=an}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=vc2}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=m4_1}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=M4B l=7.8u w=2.275u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l29 lab=m4_1}
C {lab_pin.sym} 680 150 0 0 {name=l30 lab=vc2}
C {lab_pin.sym} 720 180 0 1 {name=l31 lab=bp}
C {lab_pin.sym} 720 150 0 1 {name=l32 lab=vss}
