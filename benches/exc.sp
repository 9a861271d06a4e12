* exc bench
* ------------------------------------------------------------------
* exc.sp    excitation edges, phase skew and supply current
* ------------------------------------------------------------------

* Supply and clock
vdd   vdd  0  {vdd}
vclk  clk_src  0  pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk  clk_src  clk  50

* Operation until 9.5 us, then calibration
vcal  cal_src  0  pwl(0 0 9.5u 0 9.502u {vdd})
rcal  cal_src  cal  1k

xexc  vdd 0 clk cal exp exn cp cn phi phib half dm dmb clk_int  sam_exc

* Sensor arms, 10 pF plus 5 pF of node parasitic behind 50 Ohm
rexp  exp  sensor_p  50
cexp  sensor_p  0  15p
rexn  exn  sensor_n  50
cexn  sensor_n  0  15p

* Calibration pair
ccp  cp  0  10p
ccn  cn  0  10p

* Trim plate drivers, logic clock and demodulator
cphi   phi      0  40f
cphib  phib     0  40f
chalf  half     0  10f
cclk   clk_int  0  10f
vvcm   vcm  0  0.9
xdem   vcm vcm dm dmb ina inb vdd 0  sam_demod
rina   ina  vcm  1.27meg
rinb   inb  vcm  1.27meg

.control
set num_threads=1
save vdd exp exn dm dmb phi phib cp vdd#branch
tran 0.1n 14u 0 1n

* Edges and skew in operation
let lo  = 0.1*v(vdd)[0]
let mid = 0.5*v(vdd)[0]
let hi  = 0.9*v(vdd)[0]
meas tran exp_r10  when v(exp)=$&lo  rise=1 td=4u
meas tran exp_r90  when v(exp)=$&hi  rise=1 td=4u
meas tran exp_f90  when v(exp)=$&hi  fall=1 td=4u
meas tran exp_f10  when v(exp)=$&lo  fall=1 td=4u
let rise_ns = (exp_r90 - exp_r10)*1e9
let fall_ns = (exp_f10 - exp_f90)*1e9

meas tran exp_rise  when v(exp)=$&mid   rise=1 td=4u
meas tran exp_fall  when v(exp)=$&mid   fall=1 td=4u
meas tran exn_rise  when v(exn)=$&mid   rise=1 td=4u
meas tran exn_fall  when v(exn)=$&mid   fall=1 td=4u
meas tran dm_rise   when v(dm)=$&mid    rise=1 td=4u
meas tran dm_fall   when v(dm)=$&mid    fall=1 td=4u
meas tran dmb_rise  when v(dmb)=$&mid   rise=1 td=4u
meas tran dmb_fall  when v(dmb)=$&mid   fall=1 td=4u
let skew_rise   = abs(dm_rise - exp_rise)
let skew_fall   = abs(dm_fall - exp_fall)
let skew_ns     = (skew_rise + skew_fall + abs(skew_rise - skew_fall))*0.5e9
let exn_rise_skew = abs(exn_rise - exp_fall)
let exn_fall_skew = abs(exn_fall - exp_rise)
let exn_skew_ns = (exn_rise_skew + exn_fall_skew + abs(exn_rise_skew - exn_fall_skew))*0.5e9
let dmb_rise_skew = abs(dmb_rise - dm_fall)
let dmb_fall_skew = abs(dmb_fall - dm_rise)
let dm_skew_ns  = (dmb_rise_skew + dmb_fall_skew + abs(dmb_rise_skew - dmb_fall_skew))*0.5e9

* Non-overlap of the trim phases
meas tran phi_rise   when v(phi)=$&mid   rise=1 td=4u
meas tran phi_fall   when v(phi)=$&mid   fall=1 td=4u
meas tran phib_rise  when v(phib)=$&mid  rise=1 td=4u
meas tran phib_fall  when v(phib)=$&mid  fall=1 td=4u
let gap_rise = phi_rise - phib_fall
let gap_fall = phib_rise - phi_fall
let gap_ns   = (gap_rise + gap_fall - abs(gap_rise - gap_fall))*0.5e9

* Supply current over two whole cycles
meas tran idd_avg  avg i(vdd) from=4.5u to=8.5u
let idd_ua = -idd_avg*1e6

* Calibration mode
meas tran cp_r10  when v(cp)=$&lo  rise=1 td=10u
meas tran cp_r90  when v(cp)=$&hi  rise=1 td=10u
let cp_rise_ns = (cp_r90 - cp_r10)*1e9
meas tran exp_cal_v  max v(exp) from=10.5u to=14u

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "skew_ns = $&skew_ns"
echo "exn_skew_ns = $&exn_skew_ns"
echo "dm_skew_ns = $&dm_skew_ns"
echo "gap_ns = $&gap_ns"
echo "idd_ua = $&idd_ua"
echo "cp_rise_ns = $&cp_rise_ns"
.endc

.end
