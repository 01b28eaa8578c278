v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code line gate, y = NOR(a, b), with b the enable} -220 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=y}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 60 0 0 {name=M4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -60 0 0 {name=M5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -130 20 -90 {lab=mid}
N 20 -110 180 -110 {lab=mid}
N 180 -110 180 -90 {lab=mid}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 180 0 {lab=y}
N 180 0 180 30 {lab=y}
N 180 0 260 0 {lab=y}
N -100 -160 -20 -160 {lab=b}
N -100 -160 -100 120 {lab=b}
N -100 120 120 120 {lab=b}
N 120 120 120 60 {lab=b}
N 120 60 140 60 {lab=b}
N 120 60 120 -60 {lab=b}
N 120 -60 140 -60 {lab=b}
N -60 -60 -20 -60 {lab=a}
N -60 -60 -60 60 {lab=a}
N -60 60 -20 60 {lab=a}
C {lab_pin.sym} -60 -60 0 0 {name=l1 lab=a}
C {lab_pin.sym} -100 -160 0 0 {name=l2 lab=b}
C {lab_pin.sym} 260 0 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 -110 0 1 {name=l4 lab=mid}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 180 90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 180 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 180 -30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 180 -60 0 1 {name=l13 lab=vss}
T {enable on top, L = 0.5u; two in series} 40 -200 0 0 0.2 0.2 {}
T {code bit, matches M1} 40 -80 0 0 0.2 0.2 {}
T {rail gate, L = 0.6u} 40 140 0 0 0.2 0.2 {}
T {holds the line low when off} 200 100 0 0 0.2 0.2 {}
T {holds mid at vss when off, so that
no node of the gate floats} 200 -100 0 0 0.2 0.2 {}
