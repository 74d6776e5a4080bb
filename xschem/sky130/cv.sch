v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge gain of csa, six cycles: CS1 - CS2 is +0.2 pF in xp and -0.2 pF in xn in every cycle, and alternates in xa and xb.} -900 -700 0 0 0.3 0.3 {}
T {Sense capacitors are MIM units of CF's device and size. Two units of xa and of xb (XSMa, XSMb) change electrode in every drive phase, so xa steps down in cycles 1, 3 and 5 and up in cycles 2, 4 and 6, and xb the other way.} -900 -670 0 0 0.3 0.3 {}
T {Supply, levels and phase lines come from phases.spice, and cpar, 0 unless a row sets it, loads every mass node.} -900 -640 0 0 0.3 0.3 {}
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
C {csa.sym} 1600 0 0 0 {name=xa}
C {lab_pin.sym} 1600 -160 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1600 160 0 0 {name=l52 lab=0}
C {lab_pin.sym} 1480 -110 0 0 {name=l53 lab=iba}
C {lab_pin.sym} 1480 -90 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 1480 -70 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} 1480 -50 0 0 {name=l56 lab=vsp}
C {lab_pin.sym} 1480 -30 0 0 {name=l57 lab=vsn}
C {lab_pin.sym} 1480 -10 0 0 {name=l58 lab=vf}
C {lab_pin.sym} 1480 10 0 0 {name=l59 lab=clear}
C {lab_pin.sym} 1480 30 0 0 {name=l60 lab=autozero}
C {lab_pin.sym} 1480 50 0 0 {name=l61 lab=sense}
C {lab_pin.sym} 1480 70 0 0 {name=l62 lab=drive}
C {lab_pin.sym} 1480 90 0 0 {name=l63 lab=ena}
C {lab_pin.sym} 1480 110 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1720 -60 0 1 {name=l65 lab=topa}
C {lab_pin.sym} 1720 -30 0 1 {name=l66 lab=bota}
C {lab_pin.sym} 1720 0 0 1 {name=l67 lab=massa}
C {lab_pin.sym} 1720 30 0 1 {name=l68 lab=vhaa}
C {lab_pin.sym} 1720 60 0 1 {name=l69 lab=vhsa}
C {isource.sym} 1300 300 0 0 {name=Iba value=10u}
C {lab_pin.sym} 1300 270 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1300 330 0 0 {name=l71 lab=iba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 300 0 0 {name=XS1a[18:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1450 270 0 0 {name=l72 lab=massa}
C {lab_pin.sym} 1450 330 0 0 {name=l73 lab=topa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=XS2a[18:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l74 lab=massa}
C {lab_pin.sym} 1600 330 0 0 {name=l75 lab=bota}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 300 0 0 {name=XSMa[1:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1750 270 0 0 {name=l76 lab=massa}
C {lab_pin.sym} 1750 330 0 0 {name=l77 lab=mova}
C {csa.sym} 2200 0 0 0 {name=xb}
C {lab_pin.sym} 2200 -160 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 2200 160 0 0 {name=l79 lab=0}
C {lab_pin.sym} 2080 -110 0 0 {name=l80 lab=ibb}
C {lab_pin.sym} 2080 -90 0 0 {name=l81 lab=vref}
C {lab_pin.sym} 2080 -70 0 0 {name=l82 lab=vcm}
C {lab_pin.sym} 2080 -50 0 0 {name=l83 lab=vsp}
C {lab_pin.sym} 2080 -30 0 0 {name=l84 lab=vsn}
C {lab_pin.sym} 2080 -10 0 0 {name=l85 lab=vf}
C {lab_pin.sym} 2080 10 0 0 {name=l86 lab=clear}
C {lab_pin.sym} 2080 30 0 0 {name=l87 lab=autozero}
C {lab_pin.sym} 2080 50 0 0 {name=l88 lab=sense}
C {lab_pin.sym} 2080 70 0 0 {name=l89 lab=drive}
C {lab_pin.sym} 2080 90 0 0 {name=l90 lab=ena}
C {lab_pin.sym} 2080 110 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 2320 -60 0 1 {name=l92 lab=topb}
C {lab_pin.sym} 2320 -30 0 1 {name=l93 lab=botb}
C {lab_pin.sym} 2320 0 0 1 {name=l94 lab=massb}
C {lab_pin.sym} 2320 30 0 1 {name=l95 lab=vhab}
C {lab_pin.sym} 2320 60 0 1 {name=l96 lab=vhsb}
C {isource.sym} 1900 300 0 0 {name=Ibb value=10u}
C {lab_pin.sym} 1900 270 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1900 330 0 0 {name=l98 lab=ibb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 300 0 0 {name=XS1b[18:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2050 270 0 0 {name=l99 lab=massb}
C {lab_pin.sym} 2050 330 0 0 {name=l100 lab=topb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=XS2b[18:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l101 lab=massb}
C {lab_pin.sym} 2200 330 0 0 {name=l102 lab=botb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 300 0 0 {name=XSMb[1:0] W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2350 270 0 0 {name=l103 lab=massb}
C {lab_pin.sym} 2350 330 0 0 {name=l104 lab=movb}
C {switch_ngspice.sym} 1700 700 0 0 {name=Sta model=swtb device_model=".model swtb sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 1700 670 0 0 {name=l105 lab=mova}
C {lab_pin.sym} 1700 730 0 0 {name=l106 lab=topa}
C {lab_pin.sym} 1660 700 0 0 {name=l107 lab=plus}
C {lab_pin.sym} 1660 720 0 0 {name=l108 lab=0}
C {switch_ngspice.sym} 1850 700 0 0 {name=Sba model=swtb device_model=".model swtb sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 1850 670 0 0 {name=l109 lab=mova}
C {lab_pin.sym} 1850 730 0 0 {name=l110 lab=bota}
C {lab_pin.sym} 1810 700 0 0 {name=l111 lab=minus}
C {lab_pin.sym} 1810 720 0 0 {name=l112 lab=0}
C {switch_ngspice.sym} 2300 700 0 0 {name=Stb model=swtb device_model=".model swtb sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 2300 670 0 0 {name=l113 lab=movb}
C {lab_pin.sym} 2300 730 0 0 {name=l114 lab=topb}
C {lab_pin.sym} 2260 700 0 0 {name=l115 lab=minus}
C {lab_pin.sym} 2260 720 0 0 {name=l116 lab=0}
C {switch_ngspice.sym} 2450 700 0 0 {name=Sbb model=swtb device_model=".model swtb sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 2450 670 0 0 {name=l117 lab=movb}
C {lab_pin.sym} 2450 730 0 0 {name=l118 lab=botb}
C {lab_pin.sym} 2410 700 0 0 {name=l119 lab=plus}
C {lab_pin.sym} 2410 720 0 0 {name=l120 lab=0}
C {capa.sym} 400 480 0 0 {name=Cparp value=\{cpar\} m=1}
C {lab_pin.sym} 400 450 0 0 {name=l121 lab=massp}
C {lab_pin.sym} 400 510 0 0 {name=l122 lab=0}
C {capa.sym} 1000 480 0 0 {name=Cparn value=\{cpar\} m=1}
C {lab_pin.sym} 1000 450 0 0 {name=l123 lab=massn}
C {lab_pin.sym} 1000 510 0 0 {name=l124 lab=0}
C {capa.sym} 1600 480 0 0 {name=Cpara value=\{cpar\} m=1}
C {lab_pin.sym} 1600 450 0 0 {name=l125 lab=massa}
C {lab_pin.sym} 1600 510 0 0 {name=l126 lab=0}
C {capa.sym} 2200 480 0 0 {name=Cparb value=\{cpar\} m=1}
C {lab_pin.sym} 2200 450 0 0 {name=l127 lab=massb}
C {lab_pin.sym} 2200 510 0 0 {name=l128 lab=0}
C {vsource.sym} -800 300 0 0 {name=Vplus value="PULSE(0 \{vdd\} \{0.82*tcyc\} \{edge\} \{edge\} \{0.98*tcyc-edge\} \{2*tcyc\})"}
C {lab_pin.sym} -800 270 0 0 {name=l129 lab=plus}
C {lab_pin.sym} -800 330 0 0 {name=l130 lab=0}
C {vsource.sym} -680 300 0 0 {name=Vminus value="PULSE(\{vdd\} 0 \{0.8*tcyc\} \{edge\} \{edge\} \{1.02*tcyc-edge\} \{2*tcyc\})"}
C {lab_pin.sym} -680 270 0 0 {name=l131 lab=minus}
C {lab_pin.sym} -680 330 0 0 {name=l132 lab=0}
C {code_shown.sym} -900 900 0 0 {name=commands only_toplevel=false value=".include xschem/sky130/levels.spice
.include xschem/sky130/phases.spice
.param dcs  = 0.2p
.param feedback    = \{cfb\}
.param sensing     = \{csense\}

* C_P on every mass node. signoff writes a row's parameters again after the deck, so this
* value holds only where no row or --at sets cpar.
.param cpar = 0

.csparam tc          = '1 / rate'
.csparam edge_time   = 'edge'
.csparam step_ratio  = 'dcs / feedback'
.csparam sense_units = 'sensing / (feedback / 10)'
.csparam step_units  = 'dcs / (feedback / 10)'
.csparam mass_cap    = 'cpar'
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
let cpar_pf = mass_cap * 1e12
print cpar_pf

let tstop = 6 * tc
let tstep = tc / 2000
tran $&tstep $&tstop

* samples in the last cycle, after sense
let t_hold  = 5.705 * tc
let t_prior = 4.705 * tc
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

* the same with the sign alternating, xa up and xb down in the last cycle
meas tran ha_a find v(vhaa) at=$&t_hold
meas tran hs_a find v(vhsa) at=$&t_hold
meas tran ha_b find v(vhab) at=$&t_hold
meas tran hs_b find v(vhsb) at=$&t_hold
let step_alt_pos_mv = (hs_a - ha_a) * 1000
let step_alt_neg_mv = (hs_b - ha_b) * 1000
let gain_error_alt_pct = ((step_alt_pos_mv - step_alt_neg_mv) / 1000 / (2 * step_ratio * vs_v) - 1) * 100
print gain_error_alt_pct step_alt_pos_mv step_alt_neg_mv

* steps of xa and xb one cycle earlier, of the opposite sign
meas tran ha_a_prior find v(vhaa) at=$&t_prior
meas tran hs_a_prior find v(vhsa) at=$&t_prior
meas tran ha_b_prior find v(vhab) at=$&t_prior
meas tran hs_b_prior find v(vhsb) at=$&t_prior
let prior_alt_pos_mv = (hs_a_prior - ha_a_prior) * 1000
let prior_alt_neg_mv = (hs_b_prior - ha_b_prior) * 1000
print prior_alt_pos_mv prior_alt_neg_mv

* autozero sample against vcm, the larger of the two
let offset_p = (ha_p - level_cm) * 1000
let offset_n = (ha_n - level_cm) * 1000
let vha_mv = offset_p
if abs(offset_n) > abs(offset_p)
  let vha_mv = offset_n
end
print vha_mv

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
