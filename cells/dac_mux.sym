v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in0 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=sel dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=selb dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 5 -95 0 0 0.2 0.2 {}
T {in1} -55 -47 0 0 0.15 0.15 {}
T {in0} -55 -27 0 0 0.15 0.15 {}
T {sel} -55 13 0 0 0.15 0.15 {}
T {selb} -55 33 0 0 0.15 0.15 {}
T {out} 30 -7 0 0 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 43 0 0 0.15 0.15 {}
