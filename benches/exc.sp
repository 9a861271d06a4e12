* exc bench
* ------------------------------------------------------------------
* exc.sp    excitation edges, arm skew and supply current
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
save vdd clk exp exn sensor_p sensor_n cp cn dm dmb phi phib vdd#branch
* The 0.2 ns step ceiling holds the skew figures to about 0.03 ns.
tran 0.1n 14u 0 0.2n

let lo  = 0.1*v(vdd)[0]
let mid = 0.5*v(vdd)[0]
let hi  = 0.9*v(vdd)[0]

* ------------------------------------------------------------------
* Operation
* ------------------------------------------------------------------
* exp edges at 10 and 90 %
meas tran exp_r10  when v(exp)=$&lo  rise=1 td=4u
meas tran exp_r90  when v(exp)=$&hi  rise=1 td=4u
meas tran exp_f90  when v(exp)=$&hi  fall=1 td=4u
meas tran exp_f10  when v(exp)=$&lo  fall=1 td=4u
let rise_ns = (exp_r90 - exp_r10)*1e9
let fall_ns = (exp_f10 - exp_f90)*1e9

* Arm skew, each exp edge against the opposite exn edge
meas tran clk_op_rise  when v(clk)=$&mid   rise=1 td=4u
meas tran clk_op_fall  when v(clk)=$&mid   fall=1 td=4u
meas tran exp_rise     when v(exp)=$&mid   rise=1 td=4u
meas tran exp_fall     when v(exp)=$&mid   fall=1 td=4u
meas tran exn_rise     when v(exn)=$&mid   rise=1 td=4u
meas tran exn_fall     when v(exn)=$&mid   fall=1 td=4u
let arm_skew_up   = abs(exp_rise - exn_fall)
let arm_skew_down = abs(exp_fall - exn_rise)
let arm_skew_ns   = (arm_skew_up + arm_skew_down + abs(arm_skew_up - arm_skew_down))*0.5e9

* Demodulator against the excitation
meas tran dm_rise   when v(dm)=$&mid    rise=1 td=4u
meas tran dm_fall   when v(dm)=$&mid    fall=1 td=4u
meas tran dmb_rise  when v(dmb)=$&mid   rise=1 td=4u
meas tran dmb_fall  when v(dmb)=$&mid   fall=1 td=4u
let skew_rise   = abs(dm_rise - exp_rise)
let skew_fall   = abs(dm_fall - exp_fall)
let skew_ns     = (skew_rise + skew_fall + abs(skew_rise - skew_fall))*0.5e9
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

* Sensor plate delays from the clock, for the cal-pair comparison
meas tran plate_p_rise  when v(sensor_p)=$&mid  rise=1 td=4u
meas tran plate_p_fall  when v(sensor_p)=$&mid  fall=1 td=4u
meas tran plate_n_rise  when v(sensor_n)=$&mid  rise=1 td=4u
meas tran plate_n_fall  when v(sensor_n)=$&mid  fall=1 td=4u

* Supply current over two whole cycles
meas tran idd_avg  avg i(vdd) from=4.5u to=8.5u
let idd_ua = -idd_avg*1e6

* ------------------------------------------------------------------
* Calibration
* ------------------------------------------------------------------
meas tran cp_r10  when v(cp)=$&lo  rise=1 td=10.5u
meas tran cp_r90  when v(cp)=$&hi  rise=1 td=10.5u
let cp_rise_ns = (cp_r90 - cp_r10)*1e9

meas tran clk_cal_rise  when v(clk)=$&mid  rise=1 td=10.5u
meas tran clk_cal_fall  when v(clk)=$&mid  fall=1 td=10.5u
meas tran cp_rise       when v(cp)=$&mid   rise=1 td=10.5u
meas tran cp_fall       when v(cp)=$&mid   fall=1 td=10.5u
meas tran cn_rise       when v(cn)=$&mid   rise=1 td=10.5u
meas tran cn_fall       when v(cn)=$&mid   fall=1 td=10.5u
let cal_skew_up   = abs(cp_rise - cn_fall)
let cal_skew_down = abs(cp_fall - cn_rise)
let cal_skew_ns   = (cal_skew_up + cal_skew_down + abs(cal_skew_up - cal_skew_down))*0.5e9

* Cal-pair plates against sensor plates, each as a delay from its clock edge. The
* sensor plate sits behind 50 Ohm, and that plate is where the charge enters.
let offset_p_up   = abs((cp_rise - clk_cal_rise) - (plate_p_rise - clk_op_rise))
let offset_p_down = abs((cp_fall - clk_cal_fall) - (plate_p_fall - clk_op_fall))
let offset_n_up   = abs((cn_rise - clk_cal_fall) - (plate_n_rise - clk_op_fall))
let offset_n_down = abs((cn_fall - clk_cal_rise) - (plate_n_fall - clk_op_rise))
let offset_p = (offset_p_up + offset_p_down + abs(offset_p_up - offset_p_down))*0.5
let offset_n = (offset_n_up + offset_n_down + abs(offset_n_up - offset_n_down))*0.5
let cal_sensor_offset_ns = (offset_p + offset_n + abs(offset_p - offset_n))*0.5e9

* Plates held low in the mode that does not use them
meas tran cp_op_max    max v(cp)   from=4u to=9.5u
meas tran cn_op_max    max v(cn)   from=4u to=9.5u
meas tran exp_cal_max  max v(exp)  from=10.5u to=14u
meas tran exn_cal_max  max v(exn)  from=10.5u to=14u
let held_op  = (cp_op_max + cn_op_max + abs(cp_op_max - cn_op_max))*0.5
let held_cal = (exp_cal_max + exn_cal_max + abs(exp_cal_max - exn_cal_max))*0.5
let held_mv  = (held_op + held_cal + abs(held_op - held_cal))*0.5e3

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "arm_skew_ns = $&arm_skew_ns"
echo "cal_skew_ns = $&cal_skew_ns"
echo "cal_sensor_offset_ns = $&cal_sensor_offset_ns"
echo "skew_ns = $&skew_ns"
echo "dm_skew_ns = $&dm_skew_ns"
echo "gap_ns = $&gap_ns"
echo "idd_ua = $&idd_ua"
echo "cp_rise_ns = $&cp_rise_ns"
echo "held_mv = $&held_mv"
.endc

.end
