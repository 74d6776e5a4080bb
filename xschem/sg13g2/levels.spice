* ----------------------------------------------------------------------
* levels.spice    rest level and swing band of the fcota testbenches
* ----------------------------------------------------------------------

* Rest level of out, a line in vdd through the middle of the output range, 0.59 V at the
* lowest supply of the corners and 0.67 V at the highest. A fit of the range after a
* design change sets the two constants below again.
.param vcm_base  = 0.23
.param vcm_slope = 0.333
.param vcm       = 'vcm_base + vcm_slope * vdd'

* Swing that the sense step asks around vcm: Vs x 0.2 pF / CF with Vs = vdd - 0.5 V and
* CF = 1 pF, and 50 mV for the offset
.param band      = '(vdd - 0.5) * 0.2 + 0.05'
