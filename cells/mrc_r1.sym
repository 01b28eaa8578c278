v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -90 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -60 80 -60 {}
L 4 60 -30 80 -30 {}
L 4 -80 30 -60 30 {}
L 4 -80 60 -60 60 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ap dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=an dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=bp dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=bn dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vc1 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vc2 dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=vss dir=inout}
T {@symname} -50 -20 0 0 0.25 0.25 {}
T {@name} -50 -110 0 0 0.2 0.2 {}
T {ap} -55 -67 0 0 0.15 0.15 {}
T {an} -55 -37 0 0 0.15 0.15 {}
T {bp} 35 -67 0 0 0.15 0.15 {}
T {bn} 35 -37 0 0 0.15 0.15 {}
T {vc1} -55 23 0 0 0.15 0.15 {}
T {vc2} -55 53 0 0 0.15 0.15 {}
T {vss} -55 83 0 0 0.15 0.15 {}
