* ------------------------------------------------------------------
* model_ca.sp    front end in five fixed states, for the model
* ------------------------------------------------------------------
* The analog core runs without its logic. Bench lines set the trim,
* cal and the resets, and the integrator is held in reset so that its
* input resistors load the demodulator into a virtual ground. Each
* state starts on a rising clock edge with one cycle of ca_rst and
* lasts five cycles:
*   11 us  cal, code 32       21 us  cal, code 40
*   31 us  code 32, x = 0     41 us  x = 0.5      51 us  x = 1
.include $ROOT/spice/samsync.spice
.include $ROOT/benches/sensor.spice

.param tr = 2n

* ------------------------------------------------------------------
* Supply, clock, reset
* ------------------------------------------------------------------
vdd     vdd 0 {vdd}
vclk    clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 0.5u 0 {0.5u + tr} {vdd})
rrst    rst_src rst_n 1k

* ------------------------------------------------------------------
* Logic lines
* ------------------------------------------------------------------
vtrim5  l_trim5 0 {vdd}
vtrim4  l_trim4 0 0
vtrim3  l_trim3 0 pwl(0 0 21u 0 {21u + tr} {vdd} 31u {vdd} {31u + tr} 0)
vtrim2  l_trim2 0 0
vtrim1  l_trim1 0 0
vtrim0  l_trim0 0 0
vcal    l_cal   0 pwl(0 {vdd} 31u {vdd} {31u + tr} 0)
vcarst  l_carst 0 pwl(0 {vdd} 12u {vdd} {12u + tr} 0
+                     21u 0 {21u + tr} {vdd} 22u {vdd} {22u + tr} 0
+                     31u 0 {31u + tr} {vdd} 32u {vdd} {32u + tr} 0
+                     41u 0 {41u + tr} {vdd} 42u {vdd} {42u + tr} 0
+                     51u 0 {51u + tr} {vdd} 52u {vdd} {52u + tr} 0)
vsettle l_settle 0 pwl(0 {vdd} 11u {vdd} {11u + tr} 0)
rtrim5  l_trim5 trim5 100
rtrim4  l_trim4 trim4 100
rtrim3  l_trim3 trim3 100
rtrim2  l_trim2 trim2 100
rtrim1  l_trim1 trim1 100
rtrim0  l_trim0 trim0 100
rcal    l_cal   cal   100
rcarst  l_carst ca_rst 100
rintrst vdd     int_rst 100
rstrobe strobe  0     100
rsettle l_settle settle 100

* ------------------------------------------------------------------
* Core, sensor and loads
* ------------------------------------------------------------------
xdut    vdd 0 clk rst_n exp exn sens out vcm ca_out ca_out out
+       trim5 trim4 trim3 trim2 trim1 trim0 cal ca_rst int_rst strobe settle cmp clk_int
+       samsync_analog
vc1     c1 0 {vdd}
vc2     c2 0 {vdd}
vc3     c3 0 pwl(0 0 41u 0 {41u + tr} {vdd})
vc4     c4 0 pwl(0 0 51u 0 {51u + tr} {vdd})
xsensor exp exn sens c1 c2 c3 c4 sensor4
cout    out 0 10p
cvcm    vcm 0 10p
ccmp    cmp 0 5f

.control
set num_threads=1
save v(ca_out) v(vcm) v(xdut.dm) v(xdut.dmb)
tran 2n 61u
wrdata model_ca.dat v(ca_out) v(vcm) v(xdut.dm) v(xdut.dmb)
.endc
.end
