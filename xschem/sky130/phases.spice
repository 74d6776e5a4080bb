* ----------------------------------------------------------------------
* phases.spice    supply, levels and phase lines of the csa testbenches
* ----------------------------------------------------------------------

* Levels
.param vref = 0.3
.param vsp  = 'vdd - 0.3'
.param vsn  = 0.3
.param vf   = 'vdd / 2'
.param edge = 1n
.param rate = {fsample}
.param tcyc = '1 / rate'

* Supply and levels
Vdd  vdd  0 {vdd}
Vref vref 0 {vref}
Vcm  vcm  0 {vcm}
Vsp  vsp  0 {vsp}
Vsn  vsn  0 {vsn}
Vf   vf   0 {vf}

* Phase lines, one cycle of 1 / fsample repeated
Vclear    clear    0 PWL(0 {vdd} {0.15*tcyc-edge} {vdd} {0.15*tcyc} 0 {tcyc-edge} 0 {tcyc} {vdd}) r=0
Vautozero autozero 0 PWL(0 0 {0.16*tcyc} 0 {0.16*tcyc+edge} {vdd} {0.4*tcyc-edge} {vdd} {0.4*tcyc} 0 {tcyc} 0) r=0
Vsense    sense    0 PWL(0 0 {0.41*tcyc} 0 {0.41*tcyc+edge} {vdd} {0.7*tcyc-edge} {vdd} {0.7*tcyc} 0 {tcyc} 0) r=0
Vdrive    drive    0 PWL(0 0 {0.71*tcyc} 0 {0.71*tcyc+edge} {vdd} {0.99*tcyc-edge} {vdd} {0.99*tcyc} 0 {tcyc} 0) r=0

* Electrode state lines
Vena ena 0 PWL(0 0 {0.055*tcyc} 0 {0.055*tcyc+edge} {vdd} {0.4*tcyc-edge} {vdd} {0.4*tcyc} 0
+              {0.71*tcyc} 0 {0.71*tcyc+edge} {vdd} {0.99*tcyc-edge} {vdd} {0.99*tcyc} 0 {tcyc} 0) r=0
Venb enb 0 PWL(0 {vdd} {0.045*tcyc-edge} {vdd} {0.045*tcyc} 0 {0.41*tcyc} 0 {0.41*tcyc+edge} {vdd}
+              {0.7*tcyc-edge} {vdd} {0.7*tcyc} 0 {tcyc-edge} 0 {tcyc} {vdd}) r=0
