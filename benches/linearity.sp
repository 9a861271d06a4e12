* ------------------------------------------------------------------
* linearity.sp    seven values of x after calibration
* ------------------------------------------------------------------
.include $ROOT/benches/channel_setup.spice

vdd     vdd 0 pwl(0 0 {ramp} {vdd})

* ------------------------------------------------------------------
* Sensor: x from -1 to 1 in steps of 1/3
* ------------------------------------------------------------------
vc1     c1 0 pwl(0 0 181.5u 0 181.51u {vdd})
vc2     c2 0 pwl(0 0 216.5u 0 216.51u {vdd})
vc3     c3 0 pwl(0 0 251.5u 0 251.51u {vdd})
vc4     c4 0 pwl(0 0 286.5u 0 286.51u {vdd})
vc5     c5 0 pwl(0 0 321.5u 0 321.51u {vdd})
vc6     c6 0 pwl(0 0 356.5u 0 356.51u {vdd})
xsensor exp exn sens c1 c2 c3 c4 c5 c6 sensor6

.control
set num_threads=1
save v(xdut.xanalog.xinteg.x1.tail) v(xdut.xanalog.xinteg.na) v(xdut.xanalog.xinteg.nb) v(xdut.ca_out) v(xdut.xanalog.vcm_ca)
save v(vdd) v(out) v(vcm) v(cal_done) v(rst_n) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) i(vdd)
save v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.strobe)
tran 50n 391.5u

* integrator op-amp at x = -1 and x = +1
let input_diff = v(xdut.xanalog.xinteg.na) - v(xdut.xanalog.xinteg.nb)
meas tran tail_xm1_v avg v(xdut.xanalog.xinteg.x1.tail) from=161.5u to=181.5u
meas tran tail_xp1_v avg v(xdut.xanalog.xinteg.x1.tail) from=371.5u to=391.5u
meas tran cm_xm1_v avg v(xdut.xanalog.xinteg.nb) from=161.5u to=181.5u
meas tran cm_xp1_v avg v(xdut.xanalog.xinteg.nb) from=371.5u to=391.5u
meas tran out_xm1 avg v(out) from=161.5u to=181.5u
meas tran out_xp1 avg v(out) from=371.5u to=391.5u
meas tran diff_xm1 avg input_diff from=161.5u to=181.5u
meas tran diff_xp1 avg input_diff from=371.5u to=391.5u
let open_loop_gain_db = 20 * log10(abs((out_xp1 - out_xm1) / (diff_xp1 - diff_xm1)))
echo "open_loop_gain_db = $&open_loop_gain_db"

* charge-amplifier output at its edges: extremes at x = -1, 0 and +1
* against vcm_ca
let ca_dev = v(xdut.ca_out) - v(xdut.xanalog.vcm_ca)
meas tran ca_hi_xm1 max ca_dev from=161.5u to=181.5u
meas tran ca_lo_xm1 min ca_dev from=161.5u to=181.5u
meas tran ca_hi_x0 max ca_dev from=301.5u to=321.5u
meas tran ca_lo_x0 min ca_dev from=301.5u to=321.5u
meas tran ca_hi_xp1 max ca_dev from=371.5u to=391.5u
meas tran ca_lo_xp1 min ca_dev from=371.5u to=391.5u
meas tran ca_min_v min v(xdut.ca_out) from=161.5u to=391.5u
meas tran ca_max_v max v(xdut.ca_out) from=161.5u to=391.5u

* slew rate: the steepest slope between 80 % and 20 % of the two edges at
* 387 us and 388 us, x = +1, where the input edge has passed
let ca_slope = abs(deriv(v(xdut.ca_out)))
meas tran ca_before avg v(xdut.ca_out) from=386.7u to=386.95u
meas tran ca_after avg v(xdut.ca_out) from=387.7u to=387.95u
let ca_l80 = ca_after + 0.8 * (ca_before - ca_after)
let ca_l20 = ca_after + 0.2 * (ca_before - ca_after)
meas tran ca_t80a when v(xdut.ca_out)=$&ca_l80 cross=1 td=387u
meas tran ca_t20a when v(xdut.ca_out)=$&ca_l20 cross=1 td=387u
meas tran ca_t20b when v(xdut.ca_out)=$&ca_l20 cross=1 td=388u
meas tran ca_t80b when v(xdut.ca_out)=$&ca_l80 cross=1 td=388u
meas tran ca_slope_a max ca_slope from=$&ca_t80a to=$&ca_t20a
meas tran ca_slope_b max ca_slope from=$&ca_t20b to=$&ca_t80b
let ca_excursion_x0_mv = 1e3 * max(abs(ca_hi_x0), abs(ca_lo_x0))
let ca_excursion_fs_mv = 1e3 * max(max(abs(ca_hi_xm1), abs(ca_lo_xm1)), max(abs(ca_hi_xp1), abs(ca_lo_xp1)))
let ca_floor_mv = 1e3 * ca_min_v
let ca_ceiling_mv = 1e3 * (vsupply - ca_max_v)
let ca_slew_a_v_per_us = 1e-6 * ca_slope_a
let ca_slew_b_v_per_us = 1e-6 * ca_slope_b
let ca_slew_v_per_us = min(ca_slew_a_v_per_us, ca_slew_b_v_per_us)
echo "ca_excursion_x0_mv = $&ca_excursion_x0_mv"
echo "ca_excursion_fs_mv = $&ca_excursion_fs_mv"
echo "ca_floor_mv = $&ca_floor_mv"
echo "ca_ceiling_mv = $&ca_ceiling_mv"
echo "ca_slew_a_v_per_us = $&ca_slew_a_v_per_us"
echo "ca_slew_b_v_per_us = $&ca_slew_b_v_per_us"
echo "ca_slew_v_per_us = $&ca_slew_v_per_us"

let diff = v(out) - v(vcm)
let segments = (v(c1) + v(c2) + v(c3) + v(c4) + v(c5) + v(c6)) / vsupply
let power = -v(vdd) * i(vdd)
let code = (32 * v(xdut.trim5) + 16 * v(xdut.trim4) + 8 * v(xdut.trim3) + 4 * v(xdut.trim2) + 2 * v(xdut.trim1) + v(xdut.trim0)) / vsupply
let state = 0 * diff
let strobe = v(xdut.strobe)
wrdata wave.dat diff cal_done rst_n segments state power code strobe
.endc
.end
