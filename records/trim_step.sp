* ------------------------------------------------------------------
* trim_step.sp    final trim code against a bench offset capacitor
* ------------------------------------------------------------------
* A bench capacitor from a calibration-pair drive to sens adds an offset
* during the search only: on cp for a positive cstep, on cn for a
* negative one. Stepped by 0.8 fF (0.1 LSB) across a decision threshold,
* the final code must step by one, once.
.include $ROOT/benches/channel_setup.spice

.param cstep = 0

vdd     vdd 0 pwl(0 0 {ramp} {vdd})
vc1     c1 0 {vdd}
vc2     c2 0 {vdd}
vc3     c3 0 0
vc4     c4 0 0
xsensor exp exn sens c1 c2 c3 c4 sensor4
cstep_p xdut.xanalog.cp sens {max(cstep, 0) + 1e-18}
cstep_n xdut.xanalog.cn sens {max(-cstep, 0) + 1e-18}

.control
set num_threads=1
save v(cal_done) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
tran 10n 155u
let code = (32 * v(xdut.trim5) + 16 * v(xdut.trim4) + 8 * v(xdut.trim3) + 4 * v(xdut.trim2) + 2 * v(xdut.trim1) + v(xdut.trim0)) / vsupply
meas tran done_v find v(cal_done) at=154u
meas tran final_code find code at=154u
let done = done_v / vsupply
echo "done = $&done"
echo "code = $&final_code"
.endc
.end
