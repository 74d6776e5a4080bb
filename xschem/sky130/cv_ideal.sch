v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge gain of csa: two front ends, CS1 - CS2 = +0.2 pF (xp) and -0.2 pF (xn), six cycles.} -900 -700 0 0 0.3 0.3 {}
T {Ideal sense capacitors of csense +- 0.1 pF, so the gain error is the absolute one, MIM density of CF included.} -900 -670 0 0 0.3 0.3 {}
T {Supply, levels and phase lines are those of phases.spice.} -900 -640 0 0 0.3 0.3 {}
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
C {capa.sym} 300 300 0 0 {name=CS1p value=\{sensing+dcs/2\} m=1}
C {lab_pin.sym} 300 270 0 0 {name=l22 lab=massp}
C {lab_pin.sym} 300 330 0 0 {name=l23 lab=topp}
C {capa.sym} 500 300 0 0 {name=CS2p value=\{sensing-dcs/2\} m=1}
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
C {capa.sym} 900 300 0 0 {name=CS1n value=\{sensing-dcs/2\} m=1}
C {lab_pin.sym} 900 270 0 0 {name=l47 lab=massn}
C {lab_pin.sym} 900 330 0 0 {name=l48 lab=topn}
C {capa.sym} 1100 300 0 0 {name=CS2n value=\{sensing+dcs/2\} m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l49 lab=massn}
C {lab_pin.sym} 1100 330 0 0 {name=l50 lab=botn}
C {code_shown.sym} -900 600 0 0 {name=commands only_toplevel=false value=".include xschem/sky130/levels.spice
.include xschem/sky130/phases.spice
.param dcs      = 0.2p
.param feedback = \{cfb\}
.param sensing  = \{csense\}
.csparam tc         = '1 / rate'
.csparam step_ratio = 'dcs / feedback'
.control
set num_threads=1

let tstop = 6 * tc
let tstep = tc / 2000
tran $&tstep $&tstop

* samples in the last cycle, after sense
let t_hold = 5.705 * tc
meas tran ha_p find v(vhap) at=$&t_hold
meas tran hs_p find v(vhsp) at=$&t_hold
meas tran ha_n find v(vhan) at=$&t_hold
meas tran hs_n find v(vhsn) at=$&t_hold
meas tran level_cm find v(vcm) at=$&t_hold
let drive_level = v(vsp) - v(vsn)
meas tran vs_v find drive_level at=$&t_hold

* absolute charge gain, the slope between the two signs against Vs / cfb
let step_pos_mv = (hs_p - ha_p) * 1000
let step_neg_mv = (hs_n - ha_n) * 1000
let gain_error_pct = ((step_pos_mv - step_neg_mv) / 1000 / (2 * step_ratio * vs_v) - 1) * 100
print gain_error_pct step_pos_mv step_neg_mv vs_v

* autozero sample against vcm, the larger of the two
let offset_p = (ha_p - level_cm) * 1000
let offset_n = (ha_n - level_cm) * 1000
let vha_mv = offset_p
if abs(offset_n) > abs(offset_p)
  let vha_mv = offset_n
end
print vha_mv
.endc"}
