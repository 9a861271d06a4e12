* ------------------------------------------------------------------
* model_integ.sp    demodulator and lossy integrator, for the model
* ------------------------------------------------------------------
* The bench drives ca_out through 100 ohm in place of the charge
* amplifier, whose loop is left open at its own output. ca_out rests at
* vdd/2 until 40 us, then steps by 2 amp in time with the demodulator,
* which commutes on the real excitation clock. The lossy output settles
* to its offset, then to the offset plus G times the demodulated input.
* A static demodulator was tried first: its gain was 0.7 to 1.3 % above
* the running channel's at slow_cold, so the gain is taken here while the
* demodulator runs.
.include $ROOT/spice/samsync.spice
.include $ROOT/benches/sensor.spice

.param amp = 0.2
.param tr  = 2n

vdd     vdd 0 {vdd}
vclk    clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 0.5u 0 {0.5u + tr} {vdd})
rrst    rst_src rst_n 1k
vintrst l_intrst 0 pwl(0 {vdd} 4u {vdd} {4u + tr} 0)
rintrst l_intrst int_rst 100
vsettle l_settle 0 pwl(0 {vdd} 4u {vdd} {4u + tr} 0)
rsettle l_settle settle 100
rtrim5  vdd trim5 100
rtrim4  trim4 0 100
rtrim3  trim3 0 100
rtrim2  trim2 0 100
rtrim1  trim1 0 100
rtrim0  trim0 0 100
rcal    cal 0 100
rcarst  vdd ca_rst 100
rstrobe strobe 0 100

* charge amplifier's output, edges 10 ns after the clock's
vca     ca_src 0 pulse({vdd / 2} {vdd / 2 + 2 * amp} 40.01u 20n 20n 980n 2u)
rca     ca_src ca_out 100

xdut    vdd 0 clk rst_n exp exn sens out vcm ca_out ca_open out
+       trim5 trim4 trim3 trim2 trim1 trim0 cal ca_rst int_rst strobe settle cmp clk_int
+       samsync_analog
cca     ca_open 0 1p
vc1     c1 0 {vdd}
vc2     c2 0 {vdd}
vc3     c3 0 0
vc4     c4 0 0
xsensor exp exn sens c1 c2 c3 c4 sensor4
cout    out 0 10p
cvcm    vcm 0 10p
ccmp    cmp 0 5f

.control
set num_threads=1
save v(out) v(vcm) v(ca_out) v(xdut.dm) v(xdut.dmb)
tran 10n 82u
wrdata model_integ.dat v(out) v(vcm) v(ca_out) v(xdut.dm) v(xdut.dmb)
.endc
.end
