v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -20 -140 -20 -120 {}
L 4 -20 120 -20 140 {}
L 4 -100 60 -80 60 {}
L 4 -100 90 -80 90 {}
L 4 20 -140 20 -120 {}
L 4 -100 30 -80 30 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -60 100 -60 {}
L 4 80 -30 100 -30 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vdd dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=vss dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=enb dir=inout}
B 5 17.5 -142.5 22.5 -137.5 {name=pbias dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vcm dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=outn dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -70 -150 0 0 0.2 0.2 {}
T {vdd} -35 -115 0 0 0.15 0.15 {}
T {pbias} 5 -115 0 0 0.15 0.15 {}
T {vss} -35 100 0 0 0.15 0.15 {}
T {en} -75 53 0 0 0.15 0.15 {}
T {enb} -75 83 0 0 0.15 0.15 {}
T {vcm} -75 23 0 0 0.15 0.15 {}
T {inp} -75 -67 0 0 0.15 0.15 {}
T {inn} -75 -37 0 0 0.15 0.15 {}
T {outp} 45 -67 0 0 0.15 0.15 {}
T {outn} 45 -37 0 0 0.15 0.15 {}
