v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Czarnul cross-coupled MOS resistor, R0 per side} -220 -220 0 0 0.4 0.4 {}
T {W/L = 2/6.15 gives R0 = 72.3 kohm at VC1 - VC2 = 0.32 V (simulated at typical);
L keeps w0 L^2 / (mu Vov2) near 0.003, W L = 12 um^2 for matching} -220 120 0 0 0.25 0.25 {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=ap}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=an}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=bp}
C {iopin.sym} -200 -30 0 0 {name=p4 lab=bn}
C {iopin.sym} -200 0 0 0 {name=p5 lab=vc1}
C {iopin.sym} -200 30 0 0 {name=p6 lab=vc2}
C {iopin.sym} -200 60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=6.15u w=4.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ap}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vc1}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=bp}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=6.15u w=4.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=an}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vc1}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=bn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M3 l=6.15u w=4.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=ap}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=vc2}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=bn}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M4 l=6.15u w=4.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=an}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=vc2}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=bp}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
