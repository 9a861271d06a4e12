* ------------------------------------------------------------------
* long_windows.sp    linearity steps held for more than 7 tau
* ------------------------------------------------------------------
* The seven values of the linearity bench, each held for 165 us, over
* 8.5 Rint Cint at slow_cold (19.3 us). Its post compares the level fitted
* to the first 65 us of each window, as the linearity bench sees it, with
* the plain mean of the same window after 7 tau.
.include $ROOT/benches/channel_setup.spice

vdd     vdd 0 pwl(0 0 {ramp} {vdd})

vc1     c1 0 pwl(0 0 315.5u 0 315.51u {vdd})
vc2     c2 0 pwl(0 0 480.5u 0 480.51u {vdd})
vc3     c3 0 pwl(0 0 645.5u 0 645.51u {vdd})
vc4     c4 0 pwl(0 0 810.5u 0 810.51u {vdd})
vc5     c5 0 pwl(0 0 975.5u 0 975.51u {vdd})
vc6     c6 0 pwl(0 0 1140.5u 0 1140.51u {vdd})
xsensor exp exn sens c1 c2 c3 c4 c5 c6 sensor6

.control
set num_threads=1
save v(vdd) v(out) v(vcm) v(cal_done) v(rst_n) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) i(vdd)
save v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.strobe)
tran 10n 1305.5u
let diff = v(out) - v(vcm)
let segments = (v(c1) + v(c2) + v(c3) + v(c4) + v(c5) + v(c6)) / vsupply
let power = -v(vdd) * i(vdd)
let code = (32 * v(xdut.trim5) + 16 * v(xdut.trim4) + 8 * v(xdut.trim3) + 4 * v(xdut.trim2) + 2 * v(xdut.trim1) + v(xdut.trim0)) / vsupply
let state = 0 * diff
let strobe = v(xdut.strobe)
wrdata wave.dat diff cal_done rst_n segments state power code strobe
.endc
.end
