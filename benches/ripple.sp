* ------------------------------------------------------------------
* ripple.sp    output shift under square supply ripple
* ------------------------------------------------------------------
.include $ROOT/spice/samsync.spice
.include $ROOT/benches/sensor.spice
.model sam_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sam_ctrl.vvp"]

* ------------------------------------------------------------------
* Supply, clock, reset
* ------------------------------------------------------------------
* 50 mVpp square ripple at 3.3 MHz with about 1 ns edges, gated on in
* two windows whose phases against the clock differ by a quarter period
vgate1  gate1 0 pwl(0 0 200u 0 200.01u 1 260u 1 260.01u 0)
vgate2  gate2 0 pwl(0 0 260u 0 260.01u 1 320u 1 320.01u 0)
bvdd    vdd 0 v = {vdd} + 0.025 * (v(gate1) * tanh(sin(2 * pi * 3.3meg * time) / 0.0104)
+                   + v(gate2) * tanh(sin(2 * pi * 3.3meg * (time - 75.76n)) / 0.0104))
vclk    clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 10u 0 10.002u {vdd})
rrst    rst_src rst_n 1k

* ------------------------------------------------------------------
* Sensor: x = 0 through both ripple windows, then x = 1 without ripple
* ------------------------------------------------------------------
vc1     c1 0 {vdd}
vc2     c2 0 {vdd}
vc3     c3 0 pwl(0 0 320.5u 0 320.51u {vdd})
vc4     c4 0 pwl(0 0 320.5u 0 320.51u {vdd})
xsensor exp exn sens c1 c2 c3 c4 sensor4

* ------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------
xdut    vdd 0 clk rst_n exp exn sens out vcm cal_done samsync
cout    out 0 10p
cvcm    vcm 0 10p

.control
set num_threads=1
save v(vdd) v(out) v(vcm) v(cal_done) v(rst_n) v(c1) v(c2) v(c3) v(c4) v(gate1) v(gate2) i(bvdd) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 10n 380u
let vsupply = v(vdd)
let diff = v(out) - v(vcm)
let segments = (v(c1) + v(c2) + v(c3) + v(c4)) / vsupply
let power = -vsupply * i(bvdd)
let code = (32 * v(xdut.trim5) + 16 * v(xdut.trim4) + 8 * v(xdut.trim3) + 4 * v(xdut.trim2) + 2 * v(xdut.trim1) + v(xdut.trim0)) / vsupply
let state = v(gate1) + 2 * v(gate2)
wrdata wave.dat diff cal_done rst_n segments state power code
.endc
.end
