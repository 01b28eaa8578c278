v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {String unit, two taps above lo and their first tree switch} -220 -340 0 0 0.4 0.4 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=lo}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=even}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=odd}
C {iopin.sym} -200 -150 0 0 {name=p4 lab=sel}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=selb}
C {iopin.sym} -200 -90 0 0 {name=p6 lab=out}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -30 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R2 w=1u l=3.75u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=R1 w=1u l=3.75u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {dac_mux.sym} 240 -60 0 0 {name=x1}
N 0 -130 0 -160 {lab=odd}
N 0 -160 120 -160 {lab=odd}
N 120 -160 120 -100 {lab=odd}
N 120 -100 160 -100 {lab=odd}
N 0 -70 0 -40 {lab=even}
N 0 -40 0 -10 {lab=even}
N 0 -40 100 -40 {lab=even}
N 100 -40 100 -80 {lab=even}
N 100 -80 160 -80 {lab=even}
N 0 50 0 80 {lab=lo}
C {lab_pin.sym} 0 -160 0 0 {name=l1 lab=odd}
C {lab_pin.sym} 0 -40 0 0 {name=l2 lab=even}
C {lab_pin.sym} 0 80 0 0 {name=l3 lab=lo}
C {lab_pin.sym} 160 -40 0 0 {name=l4 lab=sel}
C {lab_pin.sym} 160 -20 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 320 -60 0 1 {name=l6 lab=out}
C {lab_pin.sym} 240 -140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 240 20 0 1 {name=l8 lab=vss}
T {matches the offset units} 20 -120 0 0 0.2 0.2 {}
T {matches the offset units} 20 0 0 0 0.2 0.2 {}
