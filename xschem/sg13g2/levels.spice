* ----------------------------------------------------------------------
* levels.spice    rest level and swing band of the fcota testbenches
* ----------------------------------------------------------------------

* Rest level of out, a line in vdd through the middle of the amplifier's output range at
* the lowest and at the highest supply of the corners. make study KIT=sg13g2 prints the fit
* again after a design change, and the two constants below are set from it.
.param vcm_base  = 0.270
.param vcm_slope = 0.292
.param vcm       = 'vcm_base + vcm_slope * vdd'

* Swing that the sense step asks around vcm: Vs x 0.2 pF / CF with Vs = vdd - 0.5 V and
* CF = 1 pF, and 50 mV for the offset
.param band      = '(vdd - 0.5) * 0.2 + 0.05'
