tg_ron  transmission gate on-resistance, SKY130
* --------------------------------------------------------------------
* tg_ron.sp  transmission gate on-resistance, SKY130
* --------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wtg = 1  nfg = 1

* supply and gates
vdd  vdd  0  1.8

* passed level and probe step
vp   a    0  dc 0  ac 1
vd   b    a  1m

* gate under test
xn   a  vdd  b  0    sky130_fd_pr__nfet_01v8  w={wtg}  l=0.15  nf={nfg}
+ ad={0.29*wtg}  as={0.29*wtg}  pd={2*wtg+0.58}  ps={2*wtg+0.58}
xp   a  0    b  vdd  sky130_fd_pr__pfet_01v8  w={wtg}  l=0.15  nf={nfg}
+ ad={0.29*wtg}  as={0.29*wtg}  pd={2*wtg+0.58}  ps={2*wtg+0.58}

.control
set num_threads=1
if $?vsup = 0
  set vsup = 1.8
end
if $?tempc = 0
  set tempc = 27
end
if $?fingers = 0
  set fingers = 1
end
if $?wum
  alterparam wtg = $wum
  alterparam nfg = $fingers
  reset
end
alter vdd $vsup
option temp=$tempc

* sweep of the passed level
dc vp 0 $vsup 5m
let ron = 1m/abs(i(vd))
let vsn = 0.3
let vsp = $vsup - 0.3
let vcm = $vsup / 2
meas dc ron_vsn_ohm find ron at=vsn
meas dc ron_vcm_ohm find ron at=vcm
meas dc ron_vsp_ohm find ron at=vsp
meas dc ron_max_ohm max ron
wrdata ron.txt ron

* terminal capacitance at vcm
let level = $vsup / 2
alter vp dc = level
ac lin 1 1meg 1meg
let cterm = abs(imag(i(vp)))/(2*pi*1meg)
print cterm
.endc
.end
