* ------------------------------------------------------------------
* ripple_long.sp    supply ripple windows held for 8.8 tau
* ------------------------------------------------------------------
* The ripple of the ripple bench, with the x = 0 reference and each
* phase held for 170 us, 8.8 Rint Cint at slow_cold (19.4 us). Its post
* reads each level as the plain mean of the whole 10 us periods that
* start 7 tau or more after its window opens.
.include $ROOT/benches/channel_setup.spice

* ------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------
.param ceiling    = 2n
.param dense      = 0
.param reltol_run = 1e-3
.param trtol_run  = 1
.csparam ceiling    = {ceiling}
.csparam reltol_run = {reltol_run}
.csparam trtol_run  = {trtol_run}

* ------------------------------------------------------------------
* Supply: ramp, then 50 mVpp square ripple at 3.3 MHz
* ------------------------------------------------------------------
* 170 us is 561 ripple periods and 85 clock periods.
.param period   = {1 / 3.3meg}
.param edge     = 1n
.param start1   = {1089 * period}
.param start2   = {1650 * period}
.param stop2    = {2211 * period}
.param delay2   = 75.76n
.param high     = {period / 2 - edge}

vramp   vdd_ramp 0 pwl(0 0 {ramp} {vdd})
vrip1   vdd_r1 vdd_ramp pulse(0 50m {start1 - edge / 2} {edge} {edge} {high} {period} 561)
vrip2   vdd_r2 vdd_r1   pulse(0 50m {start2 + delay2 - edge / 2} {edge} {edge} {high} {period} 561)
vcentre vdd vdd_r2      pwl(0 0 {start1 - edge / 2} 0 {start1 + edge / 2} -25m
+                           {stop2 - edge / 2} -25m {stop2 + edge / 2} 0)

* breakpoints after each edge, on a node of their own
vdense1 dense1 0 pulse(0 1 {start1 + 1.5 * edge + (1 - dense)} 2n 4n 8n {period / 2} 1122)
vdense2 dense2 0 pulse(0 1 {start2 + delay2 + 1.5 * edge + (1 - dense)} 2n 4n 8n {period / 2} 1122)
rdense1 dense1 0 1k
rdense2 dense2 0 1k

* window bookkeeping for the post, not connected
vgate1  gate1 0 pwl(0 0 {start1} 0 {start1 + 1n} 1 {start2} 1 {start2 + 1n} 0)
vgate2  gate2 0 pwl(0 0 {start2} 0 {start2 + 1n} 1 {stop2} 1 {stop2 + 1n} 0)

* ------------------------------------------------------------------
* Sensor: x = 0 through both ripple windows, then x = 1 without ripple
* ------------------------------------------------------------------
vc1     c1 0 {vdd}
vc2     c2 0 {vdd}
vc3     c3 0 pwl(0 0 670.5u 0 670.51u {vdd})
vc4     c4 0 pwl(0 0 670.5u 0 670.51u {vdd})
xsensor exp exn sens c1 c2 c3 c4 sensor4

.control
set num_threads=1
option reltol=$&reltol_run trtol=$&trtol_run
save v(vdd) v(out) v(vcm) v(cal_done) v(rst_n) v(c1) v(c2) v(c3) v(c4) v(gate1) v(gate2) i(vramp)
save v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0) v(xdut.strobe)
tran $&ceiling 730.5u 0 $&ceiling
let diff = v(out) - v(vcm)
let segments = (v(c1) + v(c2) + v(c3) + v(c4)) / vsupply
let power = -v(vdd) * i(vramp)
let code = (32 * v(xdut.trim5) + 16 * v(xdut.trim4) + 8 * v(xdut.trim3) + 4 * v(xdut.trim2) + 2 * v(xdut.trim1) + v(xdut.trim0)) / vsupply
let state = v(gate1) + 2 * v(gate2)
let strobe = v(xdut.strobe)
wrdata wave.dat diff cal_done rst_n segments state power code strobe
.endc
.end
