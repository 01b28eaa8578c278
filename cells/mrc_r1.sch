v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Czarnul cross-coupled MOS resistor, R0 per side} -260 -200 0 0 0.4 0.4 {}
T {W/L = 4.31/6.15 gives R0 = 32.7 kohm at VC1 - VC2 = 0.32 V (bench mrc, typical), 2.25 times the first
conductance with C for less noise; L keeps w0 L^2 / (mu Vov2) near 0.003, W L = 26.5 um^2 for matching} -260 800 0 0 0.25 0.25 {}
N -160 0 -100 0 {lab=ap}
N -100 0 -30 0 {lab=ap}
N -100 0 -100 200 {lab=ap}
N -100 200 -30 200 {lab=ap}
N -160 600 -100 600 {lab=an}
N -100 600 -30 600 {lab=an}
N -100 400 -100 600 {lab=an}
N -100 400 -30 400 {lab=an}
N 30 0 130 0 {lab=bp}
N 130 0 190 0 {lab=bp}
N 130 0 130 400 {lab=bp}
N 30 400 130 400 {lab=bp}
N 30 600 90 600 {lab=bn}
N 90 600 190 600 {lab=bn}
N 90 200 90 600 {lab=bn}
N 30 200 90 200 {lab=bn}
N 0 -80 0 0 {lab=vss}
N 0 40 0 60 {lab=vc1}
N -40 60 0 60 {lab=vc1}
N 0 520 0 600 {lab=vss}
N 0 640 0 660 {lab=vc1}
N -40 660 0 660 {lab=vc1}
N 0 120 0 200 {lab=vss}
N 0 240 0 260 {lab=vc2}
N -40 260 0 260 {lab=vc2}
N 0 320 0 400 {lab=vss}
N 0 440 0 460 {lab=vc2}
N -40 460 0 460 {lab=vc2}
C {iopin.sym} -160 0 0 1 {name=p1 lab=ap}
C {iopin.sym} -160 600 0 1 {name=p2 lab=an}
C {iopin.sym} 190 0 0 0 {name=p3 lab=bp}
C {iopin.sym} 190 600 0 0 {name=p4 lab=bn}
C {iopin.sym} -160 700 0 1 {name=p5 lab=vc1}
C {iopin.sym} -160 730 0 1 {name=p6 lab=vc2}
C {iopin.sym} -160 760 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 3 0 {name=M1 l=6.15u w=4.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -80 1 0 {name=l1 lab=vss}
C {lab_pin.sym} -40 60 0 0 {name=l2 lab=vc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 3 0 {name=M2 l=6.15u w=4.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 520 1 0 {name=l3 lab=vss}
C {lab_pin.sym} -40 660 0 0 {name=l4 lab=vc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 3 0 {name=M3 l=6.15u w=4.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 120 1 0 {name=l5 lab=vss}
C {lab_pin.sym} -40 260 0 0 {name=l6 lab=vc2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 3 0 {name=M4 l=6.15u w=4.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 320 1 0 {name=l7 lab=vss}
C {lab_pin.sym} -40 460 0 0 {name=l8 lab=vc2}
