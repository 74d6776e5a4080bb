tg_ron_sg13g2  transmission gate on-resistance, SG13G2
* --------------------------------------------------------------------
* tg_ron_sg13g2.sp  transmission gate on-resistance, SG13G2
* --------------------------------------------------------------------
* Needs the kit's .spiceinit beside the deck and PDK=ihp-sg13g2, which
* put the model folder on the source path and load the PSP OSDI module.
.lib cornerMOSlv.lib mos_tt
.param wtg = 1  nfg = 1

* supply and gates
vdd  vdd  0  1.2

* passed level and probe step
vp   a    0  dc 0  ac 1
vd   b    a  1m

* gate under test
xn   a  vdd  b  0    sg13_lv_nmos  w={wtg*1u}  l=0.13u  ng={nfg}
xp   a  0    b  vdd  sg13_lv_pmos  w={wtg*1u}  l=0.13u  ng={nfg}

.control
set num_threads=1
if $?vsup = 0
  set vsup = 1.2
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
let vsn = 0.25
let vsp = $vsup - 0.25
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
