v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The servo (Gs, Rs, Cs, Es) drives inn so that out rests at vcm, with inp at vref.} -500 -330 0 0 0.3 0.3 {}
T {Open-loop gain, unity-gain frequency and phase margin into cload.} -500 -360 0 0 0.3 0.3 {}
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
C {vsource.sym} -500 0 0 0 {name=Vcm value=\{vcm\}}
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
C {vcvs.sym} 200 200 0 0 {name=Es value=1}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=0}
C {lab_pin.sym} 160 180 0 0 {name=l25 lab=servo}
C {lab_pin.sym} 160 220 0 0 {name=l26 lab=0}
C {capa.sym} 600 0 0 0 {name=Cl value=\{cload\} m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l27 lab=out}
C {lab_pin.sym} 600 30 0 0 {name=l28 lab=0}
C {code_shown.sym} -500 300 0 0 {name=commands only_toplevel=false value=".include xschem/sky130/levels.spice
.param vref=0.3
.nodeset v(out)='vcm' v(servo)=0.3
.control
set num_threads=1
op
let diff = v(x1.fold1) - v(x1.fold2)
let vfold_v = (v(x1.fold1) + v(x1.fold2) - abs(diff)) / 2
print vfold_v
let vos_mv = (v(inn) - v(inp)) * 1000
print vos_mv
ac dec 20 1 1g
meas ac gain_db find vdb(out) at=10
meas ac ugf when vdb(out)=0
let phase_out = cph(out)
meas ac phase find phase_out when vdb(out)=0
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase * 180 / pi
print ugf_mhz pm_deg
.endc"}
