v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
T {a} -55 -27 0 0 0.15 0.15 {}
T {b} -55 13 0 0 0.15 0.15 {}
T {y} 40 -7 0 0 0.15 0.15 {}
T {vdd} 5 -35 0 0 0.15 0.15 {}
T {vss} 5 23 0 0 0.15 0.15 {}
