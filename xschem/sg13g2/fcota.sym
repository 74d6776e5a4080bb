v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -80 50 -60 50 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=ibias dir=inout}
T {@name} 10 -70 0 0 0.2 0.2 {}
T {fcota} -30 -5 0 0 0.2 0.2 {}
T {+} -55 -38 0 0 0.2 0.2 {}
T {-} -55 22 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {ibias} -55 45 0 0 0.15 0.15 {}
