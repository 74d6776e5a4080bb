v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge gain of csa: two front ends, CS1 - CS2 = +0.2 pF (xp) and -0.2 pF (xn), six cycles.} -900 -700 0 0 0.3 0.3 {}
T {Ideal sense capacitors of csense +- 0.1 pF, so the gain error is the absolute one, MIM density of CF included.} -900 -670 0 0 0.3 0.3 {}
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
C {vsource.sym} -800 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -800 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -800 30 0 0 {name=l52 lab=0}
C {vsource.sym} -680 0 0 0 {name=Vref value=\{vref\}}
C {lab_pin.sym} -680 -30 0 0 {name=l53 lab=vref}
C {lab_pin.sym} -680 30 0 0 {name=l54 lab=0}
C {vsource.sym} -560 0 0 0 {name=Vcm value=\{vcm\}}
C {lab_pin.sym} -560 -30 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} -560 30 0 0 {name=l56 lab=0}
C {vsource.sym} -440 0 0 0 {name=Vsp value=\{vsp\}}
C {lab_pin.sym} -440 -30 0 0 {name=l57 lab=vsp}
C {lab_pin.sym} -440 30 0 0 {name=l58 lab=0}
C {vsource.sym} -320 0 0 0 {name=Vsn value=\{vsn\}}
C {lab_pin.sym} -320 -30 0 0 {name=l59 lab=vsn}
C {lab_pin.sym} -320 30 0 0 {name=l60 lab=0}
C {vsource.sym} -200 0 0 0 {name=Vf value=\{vf\}}
C {lab_pin.sym} -200 -30 0 0 {name=l61 lab=vf}
C {lab_pin.sym} -200 30 0 0 {name=l62 lab=0}
C {vsource.sym} -800 300 0 0 {name=Vclear value="PWL(0 \{vdd\} \{0.15*tcyc-edge\} \{vdd\} \{0.15*tcyc\} 0 \{tcyc-edge\} 0 \{tcyc\} \{vdd\}) r=0"}
C {lab_pin.sym} -800 270 0 0 {name=l63 lab=clear}
C {lab_pin.sym} -800 330 0 0 {name=l64 lab=0}
C {vsource.sym} -680 300 0 0 {name=Vautozero value="PWL(0 0 \{0.16*tcyc\} 0 \{0.16*tcyc+edge\} \{vdd\} \{0.4*tcyc-edge\} \{vdd\} \{0.4*tcyc\} 0 \{tcyc\} 0) r=0"}
C {lab_pin.sym} -680 270 0 0 {name=l65 lab=autozero}
C {lab_pin.sym} -680 330 0 0 {name=l66 lab=0}
C {vsource.sym} -560 300 0 0 {name=Vsense value="PWL(0 0 \{0.41*tcyc\} 0 \{0.41*tcyc+edge\} \{vdd\} \{0.7*tcyc-edge\} \{vdd\} \{0.7*tcyc\} 0 \{tcyc\} 0) r=0"}
C {lab_pin.sym} -560 270 0 0 {name=l67 lab=sense}
C {lab_pin.sym} -560 330 0 0 {name=l68 lab=0}
C {vsource.sym} -440 300 0 0 {name=Vdrive value="PWL(0 0 \{0.71*tcyc\} 0 \{0.71*tcyc+edge\} \{vdd\} \{0.99*tcyc-edge\} \{vdd\} \{0.99*tcyc\} 0 \{tcyc\} 0) r=0"}
C {lab_pin.sym} -440 270 0 0 {name=l69 lab=drive}
C {lab_pin.sym} -440 330 0 0 {name=l70 lab=0}
C {vsource.sym} -320 300 0 0 {name=Vena value="PWL(0 0 \{0.055*tcyc\} 0 \{0.055*tcyc+edge\} \{vdd\} \{0.4*tcyc-edge\} \{vdd\} \{0.4*tcyc\} 0 \{0.71*tcyc\} 0 \{0.71*tcyc+edge\} \{vdd\} \{0.99*tcyc-edge\} \{vdd\} \{0.99*tcyc\} 0 \{tcyc\} 0) r=0"}
C {lab_pin.sym} -320 270 0 0 {name=l71 lab=ena}
C {lab_pin.sym} -320 330 0 0 {name=l72 lab=0}
C {vsource.sym} -200 300 0 0 {name=Venb value="PWL(0 \{vdd\} \{0.045*tcyc-edge\} \{vdd\} \{0.045*tcyc\} 0 \{0.41*tcyc\} 0 \{0.41*tcyc+edge\} \{vdd\} \{0.7*tcyc-edge\} \{vdd\} \{0.7*tcyc\} 0 \{tcyc-edge\} 0 \{tcyc\} \{vdd\}) r=0"}
C {lab_pin.sym} -200 270 0 0 {name=l73 lab=enb}
C {lab_pin.sym} -200 330 0 0 {name=l74 lab=0}
C {code_shown.sym} -900 600 0 0 {name=commands only_toplevel=false value=".include xschem/sky130/levels.spice
.param vref = 0.3
.param vsp  = 'vdd - 0.3'
.param vsn  = 0.3
.param vf   = 'vdd / 2'
.param edge = 1n
.param dcs  = 0.2p
.param rate        = \{fsample\}
.param feedback    = \{cfb\}
.param sensing     = \{csense\}
.param tcyc        = '1 / rate'
.csparam tc          = '1 / rate'
.csparam edge_time   = 'edge'
.csparam step_ratio  = 'dcs / feedback'
.csparam sense_units = 'sensing / (feedback / 10)'
.csparam step_units  = 'dcs / (feedback / 10)'
.control
set num_threads=1

* the sense capacitors are 21 and 19 units of cfb / 10
let units_ok = 1
if abs(sense_units - 20) > 1e-6
  let units_ok = 0
end
if abs(step_units - 2) > 1e-6
  let units_ok = 0
end
if units_ok = 0
  echo cv: csense must be 20 units and dcs 2 units of cfb over 10
  quit 1
end

let tstop = 6 * tc
let tstep = tc / 2000
tran $&tstep $&tstop

* samples in the last cycle, after sense
let t_hold  = 5.705 * tc
let t_az    = 5.4 * tc - 2 * edge_time
let t_sense = 5.7 * tc - 2 * edge_time
let t_start = 5 * tc
let t_drive = 5.71 * tc
meas tran ha_p find v(vhap) at=$&t_hold
meas tran hs_p find v(vhsp) at=$&t_hold
meas tran ha_n find v(vhan) at=$&t_hold
meas tran hs_n find v(vhsn) at=$&t_hold
meas tran level_cm find v(vcm) at=$&t_hold
meas tran level_dd find v(vdd) at=$&t_hold
let drive_level = v(vsp) - v(vsn)
meas tran vs_v find drive_level at=$&t_hold

* charge gain, the slope between the two signs against Vs / cfb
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

* Vds of M4 (fold2) and of M6 (out - fold2) at the end of autozero and sense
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

* mean force while the mass is at vref, as a share of the full-scale force Vs x vdd
let force_p = (v(topp) - v(massp))^2 - (v(botp) - v(massp))^2
let force_n = (v(topn) - v(massn))^2 - (v(botn) - v(massn))^2
meas tran force_int_p integ force_p from=$&t_start to=$&t_drive
meas tran force_int_n integ force_n from=$&t_start to=$&t_drive
let share_p = force_int_p / tc / (vs_v * level_dd) * 100
let share_n = force_int_n / tc / (vs_v * level_dd) * 100
let force_pct = share_p
if abs(share_n) > abs(share_p)
  let force_pct = share_n
end
print force_pct
.endc"}
