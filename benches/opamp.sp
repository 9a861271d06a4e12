* ------------------------------------------------------------------
* opamp.sp    op-amp current, gain over range, integrator slew
* ------------------------------------------------------------------
* Each op-amp runs in its own cell, on a supply source of its own, with
* the real bias. The charge amplifier is held in operation and its output
* is moved by a DC current into sens through 1 MOhm; the integrator is held
* lossy and its output is moved by ina. The gain at each point is the
* output change over the change of the op-amp's own input difference.
.param vref = {vdd / 2}
.param step = 0
.param hold = 0
.csparam vsupply = {vdd}

vdd     vdd 0 {vdd}
vddca   vdd_ca 0 {vdd}
vddint  vdd_int 0 {vdd}
rhigh   vdd high 1k
rlow    low 0 1k
xbias   vdd 0 high ib_ca ib_int sam_bias

* ------------------------------------------------------------------
* Charge amplifier in operation, code 32
* ------------------------------------------------------------------
vrefca  ref_ca 0 {vref}
vdrive  drive_src 0 {vref}
rdrive  drive_src sens 1meg
xca     vdd_ca 0 sens ca_out ca_out ref_ca ib_ca low low low
+       high low low low low low low high           sam_ca
xcal    sens cp cn                                  sam_calcap
rcp     cp 0 50
rcn     cn 0 50
csens   sens 0 25p
cdemod  ca_out 0 2p

* ------------------------------------------------------------------
* Integrator, lossy for the gain, in reset for the step
* ------------------------------------------------------------------
vrefint ref_int 0 pulse({vref - step / 2} {vref + step / 2} 2u 1n 1n 6u 20u)
rrefint ref_int vcm 50
vina    ina_src 0 {vref}
rina    ina_src ina 1k
rinb    vcm inb 1k
vctl    ctl 0 {hold * vdd}
rctl    ctl int_ctl 1k
xint    vdd_int 0 ina inb vcm out out ib_int int_ctl int_ctl high  sam_integ
cout    out 0 10p
cvcm    vcm 0 10p

.control
set num_threads=1

* output ranges: VCM_CA +- 0.42 V at 1.62 V for the charge amplifier,
* 0.34 to 1.25 V at 1.62 V for the integrator, both scaled with the supply
let mid = vsupply / 2
let ca_low = mid - 0.42 * vsupply / 1.62
let ca_high = mid + 0.42 * vsupply / 1.62
let int_low = mid - 0.458 * vsupply / 1.62 / 1.25
let int_high = mid + 0.458 * vsupply / 1.62 / 1.25
let sweep_low = mid - 0.7
let sweep_high = mid + 0.7

* quiescent supply current of each cell, outputs near mid-rail
op
let ca_iq_ua = -1e6 * i(vddca)
let int_iq_ua = -1e6 * i(vddint)
echo "ca_iq_ua = $&ca_iq_ua"
echo "int_iq_ua = $&int_iq_ua"

* least incremental gain over each output range
dc vdrive $&sweep_low $&sweep_high 2m
let ca_gain_db = db(abs(deriv(v(ca_out))) / abs(deriv(v(ref_ca) - v(sens))) + 1e-3)
meas dc ca_gain_min_db min ca_gain_db from=$&ca_low to=$&ca_high
echo "ca_gain_min_db = $&ca_gain_min_db"
dc vina $&sweep_low $&sweep_high 2m
let int_gain_db = db(abs(deriv(v(out))) / abs(deriv(v(xint.nb) - v(xint.na))) + 1e-3)
meas dc int_gain_min_db min int_gain_db from=$&int_low to=$&int_high
echo "int_gain_min_db = $&int_gain_min_db"

* integrator follower in reset, 0.2 V steps on vcm about mid-rail, which
* keep its input common mode inside the range it has in operation
alterparam hold = 1
alterparam step = 0.2
reset
tran 0.5n 16u
let level20 = mid - 0.06
let level80 = mid + 0.06
meas tran rise20 when v(out)=$&level20 rise=1
meas tran rise80 when v(out)=$&level80 rise=1
meas tran fall80 when v(out)=$&level80 fall=1
meas tran fall20 when v(out)=$&level20 fall=1
let int_slew_rise_v_per_us = 0.12e-6 / (rise80 - rise20)
let int_slew_fall_v_per_us = 0.12e-6 / (fall20 - fall80)
echo "int_slew_rise_v_per_us = $&int_slew_rise_v_per_us"
echo "int_slew_fall_v_per_us = $&int_slew_fall_v_per_us"
.endc
.end
