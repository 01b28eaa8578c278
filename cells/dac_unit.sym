v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=lo dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=even dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=odd dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=sel dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=selb dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 5 -115 0 0 0.2 0.2 {}
T {odd} -55 -67 0 0 0.15 0.15 {}
T {even} -55 -37 0 0 0.15 0.15 {}
T {lo} -55 -7 0 0 0.15 0.15 {}
T {sel} -55 33 0 0 0.15 0.15 {}
T {selb} -55 53 0 0 0.15 0.15 {}
T {out} 30 -7 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 63 0 0 0.15 0.15 {}
