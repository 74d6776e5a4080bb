v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 -120 90 -100 90 {}
L 4 -120 110 -100 110 {}
L 4 100 -60 120 -60 {}
L 4 100 -30 120 -30 {}
L 4 100 0 120 0 {}
L 4 100 30 120 30 {}
L 4 100 60 120 60 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -112.5 -117.5 -107.5 {name=ibias dir=inout}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vref dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vcm dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vsp dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vsn dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vf dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=clear dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=autozero dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=sense dir=inout}
B 5 -122.5 67.5 -117.5 72.5 {name=drive dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=ena dir=inout}
B 5 -122.5 107.5 -117.5 112.5 {name=enb dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=top dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=bot dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=mass dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=vha dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=vhs dir=inout}
T {ibias} -95 -116 0 0 0.15 0.15 {}
T {vref} -95 -96 0 0 0.15 0.15 {}
T {vcm} -95 -76 0 0 0.15 0.15 {}
T {vsp} -95 -56 0 0 0.15 0.15 {}
T {vsn} -95 -36 0 0 0.15 0.15 {}
T {vf} -95 -16 0 0 0.15 0.15 {}
T {clear} -95 4 0 0 0.15 0.15 {}
T {autozero} -95 24 0 0 0.15 0.15 {}
T {sense} -95 44 0 0 0.15 0.15 {}
T {drive} -95 64 0 0 0.15 0.15 {}
T {ena} -95 84 0 0 0.15 0.15 {}
T {enb} -95 104 0 0 0.15 0.15 {}
T {top} 95 -66 0 1 0.15 0.15 {}
T {bot} 95 -36 0 1 0.15 0.15 {}
T {mass} 95 -6 0 1 0.15 0.15 {}
T {vha} 95 24 0 1 0.15 0.15 {}
T {vhs} 95 54 0 1 0.15 0.15 {}
T {vdd} 5 -135 0 0 0.15 0.15 {}
T {vss} 5 120 0 0 0.15 0.15 {}
T {@name} 10 -175 0 0 0.2 0.2 {}
T {csa} -15 -5 0 0 0.25 0.25 {}
