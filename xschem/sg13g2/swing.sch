v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The servo (Gs, Rs, Cs, Bs) drives inn so that out rests at vcm - band, then at vcm + band, with inp at vref.} -500 -330 0 0 0.3 0.3 {}
T {Open-loop gain into cload at both edges of the swing that the sense step asks.} -500 -360 0 0 0.3 0.3 {}
T {Bs holds inn within vref +- 0.4 V, because with the boost loops the operating point can otherwise converge at ff_cold to a false solution with inn at hundreds of kV.} -500 -300 0 0 0.3 0.3 {}
C {fcota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 -30 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -80 30 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=out}
C {lab_pin.sym} -80 50 0 0 {name=l6 lab=ibias}
C {vsource.sym} -400 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -400 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l8 lab=0}
C {isource.sym} -300 0 0 0 {name=Iref value=10u}
C {lab_pin.sym} -300 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l10 lab=ibias}
C {vsource.sym} -200 0 0 0 {name=Vp value="dc \{vref\} ac 1"}
C {lab_pin.sym} -200 -30 0 0 {name=l11 lab=inp}
C {lab_pin.sym} -200 30 0 0 {name=l12 lab=0}
C {vsource.sym} -500 0 0 0 {name=Vcm value=\{hold\}}
C {lab_pin.sym} -500 -30 0 0 {name=l13 lab=cm}
C {lab_pin.sym} -500 30 0 0 {name=l14 lab=0}
C {vccs.sym} 200 -200 0 0 {name=Gs value=1u}
C {lab_pin.sym} 200 -230 0 0 {name=l15 lab=0}
C {lab_pin.sym} 200 -170 0 0 {name=l16 lab=servo}
C {lab_pin.sym} 160 -220 0 0 {name=l17 lab=out}
C {lab_pin.sym} 160 -180 0 0 {name=l18 lab=cm}
C {res.sym} 300 -200 0 0 {name=Rs value=1e12 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l19 lab=servo}
C {lab_pin.sym} 300 -170 0 0 {name=l20 lab=0}
C {capa.sym} 400 -200 0 0 {name=Cs value=1 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l21 lab=servo}
C {lab_pin.sym} 400 -170 0 0 {name=l22 lab=0}
C {asrc.sym} 200 200 0 0 {name=Bs function="V=0.25+0.4*tanh((v(servo)-0.25)/0.4)"}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=0}
C {capa.sym} 600 0 0 0 {name=Cl value=\{cload\} m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l27 lab=out}
C {lab_pin.sym} 600 30 0 0 {name=l28 lab=0}
C {code_shown.sym} -500 300 0 0 {name=commands only_toplevel=false value=".include xschem/sg13g2/levels.spice
.param vref=0.25 side=-1 hold='vcm + side * band'
.nodeset v(out)='hold' v(servo)='vref' v(inn)='vref'
.control
set num_threads=1
op
let out_low_v = v(out)
let hold_low_v = v(cm)
print out_low_v hold_low_v
ac dec 20 1 100
meas ac gain_low_db find vdb(out) at=10
alterparam side=1
reset
op
let out_high_v = v(out)
let hold_high_v = v(cm)
print out_high_v hold_high_v
ac dec 20 1 100
meas ac gain_high_db find vdb(out) at=10
.endc"}
