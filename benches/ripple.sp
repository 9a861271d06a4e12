* ------------------------------------------------------------------
* ripple.sp    output shift under square supply ripple
* ------------------------------------------------------------------
.include $ROOT/benches/channel_setup.spice

* ------------------------------------------------------------------
* Supply: ramp, then 50 mVpp square ripple at 3.3 MHz
* ------------------------------------------------------------------
* The ripple has about 1 ns edges and is gated on in two windows whose
* phases against the clock differ by a quarter ripple period.
vgate1  gate1 0 pwl(0 0 211u 0 211.01u 1 271u 1 271.01u 0)
vgate2  gate2 0 pwl(0 0 271u 0 271.01u 1 331u 1 331.01u 0)
bvdd    vdd 0 v = {vdd} * min(time / {ramp}, 1)
+                 + 0.025 * (v(gate1) * tanh(sin(2 * pi * 3.3meg * time) / 0.0104)
+                 + v(gate2) * tanh(sin(2 * pi * 3.3meg * (time - 75.76n)) / 0.0104))

* ------------------------------------------------------------------
* Sensor: x = 0 through both ripple windows, then x = 1 without ripple
* ------------------------------------------------------------------
vc1     c1 0 {vdd}
vc2     c2 0 {vdd}
vc3     c3 0 pwl(0 0 331.5u 0 331.51u {vdd})
vc4     c4 0 pwl(0 0 331.5u 0 331.51u {vdd})
xsensor exp exn sens c1 c2 c3 c4 sensor4

.control
set num_threads=1
save v(vdd) v(out) v(vcm) v(cal_done) v(rst_n) v(c1) v(c2) v(c3) v(c4) v(gate1) v(gate2) i(bvdd)
save v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.strobe)
tran 10n 361.5u
let diff = v(out) - v(vcm)
let segments = (v(c1) + v(c2) + v(c3) + v(c4)) / vsupply
let power = -v(vdd) * i(bvdd)
let code = (32 * v(xdut.trim5) + 16 * v(xdut.trim4) + 8 * v(xdut.trim3) + 4 * v(xdut.trim2) + 2 * v(xdut.trim1) + v(xdut.trim0)) / vsupply
let state = v(gate1) + 2 * v(gate2)
let strobe = v(xdut.strobe)
wrdata wave.dat diff cal_done rst_n segments state power code strobe
.endc
.end
