* ------------------------------------------------------------------
* channel.sp    calibration, residual offset, power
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
* Sensor: x = 0, then x = 1 for the full scale
* ------------------------------------------------------------------
vc1     c1 0 {vdd}
vc2     c2 0 {vdd}
vc3     c3 0 pwl(0 0 240.5u 0 240.51u {vdd})
vc4     c4 0 pwl(0 0 240.5u 0 240.51u {vdd})
xsensor exp exn sens c1 c2 c3 c4 sensor4

* ------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------
xdut    vdd 0 clk rst_n exp exn sens out vcm cal_done samsync
cout    out 0 10p
cvcm    vcm 0 10p

.control
set num_threads=1
save v(vdd) v(out) v(vcm) v(cal_done) v(rst_n) v(c1) v(c2) v(c3) v(c4) i(vdd) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 10n 330u
let vsupply = v(vdd)
let diff = v(out) - v(vcm)
let segments = (v(c1) + v(c2) + v(c3) + v(c4)) / vsupply
let power = -vsupply * i(vdd)
let code = (32 * v(xdut.trim5) + 16 * v(xdut.trim4) + 8 * v(xdut.trim3) + 4 * v(xdut.trim2) + 2 * v(xdut.trim1) + v(xdut.trim0)) / vsupply
let state = 0 * diff
wrdata wave.dat diff cal_done rst_n segments state power code
.endc
.end
