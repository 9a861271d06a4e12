* ------------------------------------------------------------------
* opamp_ringing.sp    kicked op-amps in every state they run in
* ------------------------------------------------------------------
* Each op-amp is kicked once in each state, by a charge step into its
* output and a 10 mV supply step together, and scripts/ringing.py compares
* the ringing 1 us after the kick with the first 0.5 us. The supply step
* reaches the class-AB bias lines, which the output-port probe of the
* stability bench leaves closed. The kick instants are also set in
* scripts/ringing.py.
.include $ROOT/spice/samsync.spice
.include $ROOT/benches/sensor.spice

* ------------------------------------------------------------------
* Supply, stepped at each kick
* ------------------------------------------------------------------
.param step = 10m
vdd     vdd_src 0 pwl(0 {vdd} 0.4u {vdd} 0.402u {vdd + step}
+                     2.6u {vdd + step} 2.602u {vdd} 4.8u {vdd} 4.802u {vdd + step})
rdd     vdd_src vdd 1
vhigh   high 0 {vdd}
vlow    low 0 0

* ------------------------------------------------------------------
* States: reset, integrating, lossy
* ------------------------------------------------------------------
* ca_rst and int_rst fall at 2 us with cal still high, as at the start of
* a calibration trial, and cal falls at 4.2 us.
vreset  reset_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
vcal    cal_src 0 pwl(0 {vdd} 4.2u {vdd} 4.205u 0)
rcarst  reset_src ca_rst 1k
rintrst reset_src int_rst 1k
rcal    cal_src cal 1k

* ------------------------------------------------------------------
* Logic levels through 1 kOhm: code 32, clock low, settle low
* ------------------------------------------------------------------
rclk    low clk 50
rrstn   high rst_n 1k
rtrim5  high trim5 1k
rtrim4  low trim4 1k
rtrim3  low trim3 1k
rtrim2  low trim2 1k
rtrim1  low trim1 1k
rtrim0  low trim0 1k
rstrobe low strobe 1k
rsettle low settle 1k

* ------------------------------------------------------------------
* Channel, sensor at x = 0, loads
* ------------------------------------------------------------------
xcore   vdd 0 clk rst_n exp exn sens out vcm ca_out ca_out out
+       trim5 trim4 trim3 trim2 trim1 trim0 cal ca_rst int_rst strobe settle cmp clk_int
+       samsync_analog
xsensor exp exn sens high high low low sensor4
cout    out 0 10p
cvcm    vcm 0 10p

* ------------------------------------------------------------------
* Charge kicks of 36 fC into both op-amp outputs
* ------------------------------------------------------------------
vkick   kick_src 0 pwl(0 0 0.4u 0 0.402u {vdd} 2.6u {vdd} 2.602u 0 4.8u 0 4.802u {vdd})
rkick   kick_src kick 50
ckout   kick out 20f
ckca    kick ca_out 20f

.control
set num_threads=1
save out ca_out
tran 0.5n 6.4u 0 1n
wrdata ringing.dat v(out) v(ca_out)
.endc
.end
