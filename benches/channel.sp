* ------------------------------------------------------------------
* channel.sp    calibration, residual offset, power
* ------------------------------------------------------------------
.include $ROOT/benches/channel_setup.spice

vdd     vdd 0 pwl(0 0 {ramp} {vdd})

* ------------------------------------------------------------------
* Sensor: x = 0, then x = 1 for the full scale
* ------------------------------------------------------------------
vc1     c1 0 {vdd}
vc2     c2 0 {vdd}
vc3     c3 0 pwl(0 0 191.5u 0 191.51u {vdd})
vc4     c4 0 pwl(0 0 191.5u 0 191.51u {vdd})
xsensor exp exn sens c1 c2 c3 c4 sensor4

.control
set num_threads=1
save v(vdd) v(out) v(vcm) v(cal_done) v(rst_n) v(c1) v(c2) v(c3) v(c4) i(vdd) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.strobe)
tran 50n 221.5u
let diff = v(out) - v(vcm)
let segments = (v(c1) + v(c2) + v(c3) + v(c4)) / vsupply
let power = -v(vdd) * i(vdd)
let code = (32 * v(xdut.trim5) + 16 * v(xdut.trim4) + 8 * v(xdut.trim3) + 4 * v(xdut.trim2) + 2 * v(xdut.trim1) + v(xdut.trim0)) / vsupply
let state = 0 * diff
let strobe = v(xdut.strobe)
wrdata wave.dat diff cal_done rst_n segments state power code strobe
.endc
.end
