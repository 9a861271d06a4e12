* ------------------------------------------------------------------
* linearity.sp    seven values of x after calibration
* ------------------------------------------------------------------
.include $ROOT/spice/samsync.spice
.include $ROOT/benches/sensor.spice
.model sam_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sam_ctrl.vvp"]

* ------------------------------------------------------------------
* Supply, clock, reset
* ------------------------------------------------------------------
vdd     vdd 0 {vdd}
vclk    clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 10u 0 10.002u {vdd})
rrst    rst_src rst_n 1k

* ------------------------------------------------------------------
* Sensor: x from -1 to 1 in steps of 1/3
* ------------------------------------------------------------------
vc1     c1 0 pwl(0 0 205.5u 0 205.51u {vdd})
vc2     c2 0 pwl(0 0 270.5u 0 270.51u {vdd})
vc3     c3 0 pwl(0 0 335.5u 0 335.51u {vdd})
vc4     c4 0 pwl(0 0 400.5u 0 400.51u {vdd})
vc5     c5 0 pwl(0 0 465.5u 0 465.51u {vdd})
vc6     c6 0 pwl(0 0 530.5u 0 530.51u {vdd})
xsensor exp exn sens c1 c2 c3 c4 c5 c6 sensor6

* ------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------
xdut    vdd 0 clk rst_n exp exn sens out vcm cal_done samsync
cout    out 0 10p
cvcm    vcm 0 10p

.control
set num_threads=1
save v(xdut.xinteg.x1.tail) v(xdut.xinteg.na) v(xdut.xinteg.nb) v(vdd) v(out) v(vcm) v(cal_done) v(rst_n) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) i(vdd) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 10n 595u

* integrator op-amp at x = -1 and x = +1
let input_diff = v(xdut.xinteg.na) - v(xdut.xinteg.nb)

meas tran tail_xm1_v avg v(xdut.xinteg.x1.tail) from=185u to=205u
meas tran tail_xp1_v avg v(xdut.xinteg.x1.tail) from=575u to=595u
meas tran cm_xm1_v avg v(xdut.xinteg.nb) from=185u to=205u
meas tran cm_xp1_v avg v(xdut.xinteg.nb) from=575u to=595u
meas tran out_xm1 avg v(out) from=185u to=205u
meas tran out_xp1 avg v(out) from=575u to=595u
meas tran diff_xm1 avg input_diff from=185u to=205u
meas tran diff_xp1 avg input_diff from=575u to=595u
let open_loop_gain_db = 20 * log10(abs((out_xp1 - out_xm1) / (diff_xp1 - diff_xm1)))
echo "open_loop_gain_db = $&open_loop_gain_db"
let vsupply = v(vdd)
let diff = v(out) - v(vcm)
let segments = (v(c1) + v(c2) + v(c3) + v(c4) + v(c5) + v(c6)) / vsupply
let power = -vsupply * i(vdd)
let code = (32 * v(xdut.trim5) + 16 * v(xdut.trim4) + 8 * v(xdut.trim3) + 4 * v(xdut.trim2) + 2 * v(xdut.trim1) + v(xdut.trim0)) / vsupply
let state = 0 * diff
wrdata wave.dat diff cal_done rst_n segments state power code
.endc
.end
