* ------------------------------------------------------------------
* demod.sp    demodulator on-resistance across the signal range
* ------------------------------------------------------------------
vdd   vdd  0 {vdd}
vcm   vcm  0 {vdd/2}
vlo   lo   0 {vdd/2 - 0.55}
vca   ca   lo 0
vdm   dm   0 {vdd}
vdmb  dmb  0 0
x1    ca vcm dm dmb ina inb vdd 0 sam_demod
iload ina  0 10u
rload inb  0 1meg

.control
set num_threads=1
dc vca 0 1.1 0.01
let ron = (v(ca) - v(ina)) / 10u
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
.endc
.end
