v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Headroom of fcota inside csa: the two front ends of the cv testbench, CS1 - CS2 = +0.2 pF (xp) and -0.2 pF (xn), six cycles.} -900 -700 0 0 0.3 0.3 {}
T {The figures probe fcota's inner nets, so no planted layout fault runs this testbench.} -900 -670 0 0 0.3 0.3 {}
C {csa.sym} 400 0 0 0 {name=xp}
C {lab_pin.sym} 400 -160 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 400 160 0 0 {name=l2 lab=0}
C {lab_pin.sym} 280 -110 0 0 {name=l3 lab=ibp}
C {lab_pin.sym} 280 -90 0 0 {name=l4 lab=vref}
C {lab_pin.sym} 280 -70 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 280 -50 0 0 {name=l6 lab=vsp}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vsn}
C {lab_pin.sym} 280 -10 0 0 {name=l8 lab=vf}
C {lab_pin.sym} 280 10 0 0 {name=l9 lab=clear}
C {lab_pin.sym} 280 30 0 0 {name=l10 lab=autozero}
C {lab_pin.sym} 280 50 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 280 70 0 0 {name=l12 lab=drive}
C {lab_pin.sym} 280 90 0 0 {name=l13 lab=ena}
C {lab_pin.sym} 280 110 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 520 -60 0 1 {name=l15 lab=topp}
C {lab_pin.sym} 520 -30 0 1 {name=l16 lab=botp}
C {lab_pin.sym} 520 0 0 1 {name=l17 lab=massp}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=vhap}
C {lab_pin.sym} 520 60 0 1 {name=l19 lab=vhsp}
C {isource.sym} 100 300 0 0 {name=Ibp value=10u}
C {lab_pin.sym} 100 270 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 100 330 0 0 {name=l21 lab=ibp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=XS1p[20:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l22 lab=massp}
C {lab_pin.sym} 300 330 0 0 {name=l23 lab=topp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=XS2p[18:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l24 lab=massp}
C {lab_pin.sym} 500 330 0 0 {name=l25 lab=botp}
C {csa.sym} 1000 0 0 0 {name=xn}
C {lab_pin.sym} 1000 -160 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1000 160 0 0 {name=l27 lab=0}
C {lab_pin.sym} 880 -110 0 0 {name=l28 lab=ibn}
C {lab_pin.sym} 880 -90 0 0 {name=l29 lab=vref}
C {lab_pin.sym} 880 -70 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 880 -50 0 0 {name=l31 lab=vsp}
C {lab_pin.sym} 880 -30 0 0 {name=l32 lab=vsn}
C {lab_pin.sym} 880 -10 0 0 {name=l33 lab=vf}
C {lab_pin.sym} 880 10 0 0 {name=l34 lab=clear}
C {lab_pin.sym} 880 30 0 0 {name=l35 lab=autozero}
C {lab_pin.sym} 880 50 0 0 {name=l36 lab=sense}
C {lab_pin.sym} 880 70 0 0 {name=l37 lab=drive}
C {lab_pin.sym} 880 90 0 0 {name=l38 lab=ena}
C {lab_pin.sym} 880 110 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 1120 -60 0 1 {name=l40 lab=topn}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 lab=botn}
C {lab_pin.sym} 1120 0 0 1 {name=l42 lab=massn}
C {lab_pin.sym} 1120 30 0 1 {name=l43 lab=vhan}
C {lab_pin.sym} 1120 60 0 1 {name=l44 lab=vhsn}
C {isource.sym} 700 300 0 0 {name=Ibn value=10u}
C {lab_pin.sym} 700 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 700 330 0 0 {name=l46 lab=ibn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=XS1n[18:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l47 lab=massn}
C {lab_pin.sym} 900 330 0 0 {name=l48 lab=topn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=XS2n[20:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l49 lab=massn}
C {lab_pin.sym} 1100 330 0 0 {name=l50 lab=botn}
C {code_shown.sym} -900 600 0 0 {name=commands only_toplevel=false value=".include xschem/sky130/levels.spice
.include xschem/sky130/phases.spice

* no row reads this testbench, so it sets the rate of the charge_gain row itself
.param fsample = 1meg
.csparam tc        = '1 / rate'
.csparam edge_time = 'edge'
.control
set num_threads=1

let tstop = 6 * tc
let tstep = tc / 2000
tran $&tstep $&tstop

* instants in the last cycle, the end of autozero and of sense
let t_az    = 5.4 * tc - 2 * edge_time
let t_sense = 5.7 * tc - 2 * edge_time

* Vds of M4 (fold2) and of M6 (out - fold2), the least of both front ends
meas tran sink_pa find v(xp.x1.fold2) at=$&t_az
meas tran sink_ps find v(xp.x1.fold2) at=$&t_sense
meas tran sink_na find v(xn.x1.fold2) at=$&t_az
meas tran sink_ns find v(xn.x1.fold2) at=$&t_sense
let cascode_p = v(xp.out) - v(xp.x1.fold2)
let cascode_n = v(xn.out) - v(xn.x1.fold2)
meas tran cascode_pa find cascode_p at=$&t_az
meas tran cascode_ps find cascode_p at=$&t_sense
meas tran cascode_na find cascode_n at=$&t_az
meas tran cascode_ns find cascode_n at=$&t_sense
let sinks = vector(4)
let sinks[0] = sink_pa
let sinks[1] = sink_ps
let sinks[2] = sink_na
let sinks[3] = sink_ns
let cascodes = vector(4)
let cascodes[0] = cascode_pa
let cascodes[1] = cascode_ps
let cascodes[2] = cascode_na
let cascodes[3] = cascode_ns
let vds_sink_mv = vecmin(sinks) * 1000
let vds_cascode_mv = vecmin(cascodes) * 1000
print vds_sink_mv vds_cascode_mv
.endc"}
