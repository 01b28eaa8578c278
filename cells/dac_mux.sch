v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap tree switch, in0 with sel low and in1 with sel high} -220 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=in0}
C {iopin.sym} -200 -150 0 0 {name=p2 lab=in1}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=sel}
C {iopin.sym} -200 -90 0 0 {name=p4 lab=selb}
C {iopin.sym} -200 -60 0 0 {name=p5 lab=out}
C {iopin.sym} -200 -30 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 0 2 1 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=M3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 2 1 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 160 -30 {lab=out}
N 160 -30 360 -30 {lab=out}
N 360 -30 500 -30 {lab=out}
N 500 -30 560 -30 {lab=out}
N 20 30 160 30 {lab=in0}
N 20 30 20 80 {lab=in0}
N 360 30 500 30 {lab=in1}
N 360 30 360 80 {lab=in1}
C {lab_pin.sym} 560 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} 20 80 0 0 {name=l2 lab=in0}
C {lab_pin.sym} 360 80 0 0 {name=l3 lab=in1}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=selb}
C {lab_pin.sym} 120 0 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 460 0 0 0 {name=l7 lab=selb}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 360 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l11 lab=vdd}
T {rail gate; small, vtap
drives one gate} -20 110 0 0 0.2 0.2 {}
T {rail gate; carries the taps
above vdd - 1 V alone} 120 110 0 0 0.2 0.2 {}
T {matches M1} 320 110 0 0 0.2 0.2 {}
T {matches M2} 460 110 0 0 0.2 0.2 {}
