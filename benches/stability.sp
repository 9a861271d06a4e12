* ------------------------------------------------------------------
* stability.sp    op-amp phase margins in the channel's own cells
* ------------------------------------------------------------------
* The analog core is held static, with bench levels in place of the logic
* and the clock, and each loop is opened at its op-amp's own output port
* by Tian's probe. Bias, references and every load are the channel's.
* The integrating state (cal high, int_rst low) is held by the lossy loop:
* with both Rint open it has no DC operating point, and above 10 kHz the
* two loops are equal, because Rint (1.59 MOhm) is negligible against
* Cint's 16 kOhm at 1 MHz.
.include $ROOT/spice/samsync.spice
.include $ROOT/benches/sensor.spice

.param reset_level = 0
.param ca_v = 0  ca_i = 0  int_v = 0  int_i = 0

vdd     vdd 0 {vdd}
vhigh   high 0 {vdd}
vlow    low 0 0

* ------------------------------------------------------------------
* Logic levels through 1 kOhm: code 32, clock low, settle low
* ------------------------------------------------------------------
vreset  reset_src 0 {reset_level * vdd}
rcarst  reset_src ca_rst 1k
rintrst reset_src int_rst 1k
rcal    reset_src cal 1k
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
xcore   vdd 0 clk rst_n exp exn sens out vcm ca_out ca_amp int_amp
+       trim5 trim4 trim3 trim2 trim1 trim0 cal ca_rst int_rst strobe settle cmp clk_int
+       samsync_analog
xsensor exp exn sens high high low low sensor4
cout    out 0 10p
cvcm    vcm 0 10p

* Tian probes at the two loop breaks
vinj_ca  ca_out ca_amp dc 0 ac {ca_v}
iinj_ca  0 ca_out dc 0 ac {ca_i}
vinj_int out int_amp dc 0 ac {int_v}
iinj_int 0 out dc 0 ac {int_i}

.control
set num_threads=1
save v(ca_out) v(ca_amp) i(vinj_ca) v(out) v(int_amp) i(vinj_int)

* ac1 to ac4 in operation, ac5 to ac8 in reset
alterparam ca_v = 1
reset
ac dec 40 1k 1g
alterparam ca_v = 0
alterparam ca_i = 1
reset
ac dec 40 1k 1g
alterparam ca_i = 0
alterparam int_v = 1
reset
ac dec 40 1k 1g
alterparam int_v = 0
alterparam int_i = 1
reset
ac dec 40 1k 1g
alterparam int_i = 0
alterparam reset_level = 1
alterparam ca_v = 1
reset
ac dec 40 1k 1g
alterparam ca_v = 0
alterparam ca_i = 1
reset
ac dec 40 1k 1g
alterparam ca_i = 0
alterparam int_v = 1
reset
ac dec 40 1k 1g
alterparam int_v = 0
alterparam int_i = 1
reset
ac dec 40 1k 1g

* Tian's loop gain, then crossover and margin of each
let t_ca_op = ((-ac1.v(ca_amp) / ac1.v(ca_out)) * (ac2.i(vinj_ca) / (1 - ac2.i(vinj_ca))) - 1) / ((-ac1.v(ca_amp) / ac1.v(ca_out)) + (ac2.i(vinj_ca) / (1 - ac2.i(vinj_ca))) + 2)
let t_int_op = ((-ac3.v(int_amp) / ac3.v(out)) * (ac4.i(vinj_int) / (1 - ac4.i(vinj_int))) - 1) / ((-ac3.v(int_amp) / ac3.v(out)) + (ac4.i(vinj_int) / (1 - ac4.i(vinj_int))) + 2)
let t_ca_rst = ((-ac5.v(ca_amp) / ac5.v(ca_out)) * (ac6.i(vinj_ca) / (1 - ac6.i(vinj_ca))) - 1) / ((-ac5.v(ca_amp) / ac5.v(ca_out)) + (ac6.i(vinj_ca) / (1 - ac6.i(vinj_ca))) + 2)
let t_int_rst = ((-ac7.v(int_amp) / ac7.v(out)) * (ac8.i(vinj_int) / (1 - ac8.i(vinj_int))) - 1) / ((-ac7.v(int_amp) / ac7.v(out)) + (ac8.i(vinj_int) / (1 - ac8.i(vinj_int))) + 2)
let db_ca_op = db(t_ca_op)
let db_int_op = db(t_int_op)
let db_ca_rst = db(t_ca_rst)
let db_int_rst = db(t_int_rst)
let ph_ca_op = 180 / pi * cph(t_ca_op)
let ph_int_op = 180 / pi * cph(t_int_op)
let ph_ca_rst = 180 / pi * cph(t_ca_rst)
let ph_int_rst = 180 / pi * cph(t_int_rst)

* loop gain curves for the datasheet
wrdata loop_gain.dat db_ca_op ph_ca_op db_ca_rst ph_ca_rst db_int_op ph_int_op db_int_rst ph_int_rst

meas ac fc_ca_op when db_ca_op=0 fall=last
meas ac fc_int_op when db_int_op=0 fall=last
meas ac fc_ca_rst when db_ca_rst=0 fall=last
meas ac fc_int_rst when db_int_rst=0 fall=last
meas ac pc_ca_op find ph_ca_op at=fc_ca_op
meas ac pc_int_op find ph_int_op at=fc_int_op
meas ac pc_ca_rst find ph_ca_rst at=fc_ca_rst
meas ac pc_int_rst find ph_int_rst at=fc_int_rst
meas ac db_ca_500k find db_ca_op at=500k

let ca_pm_operation = 180 + pc_ca_op
let ca_pm_reset = 180 + pc_ca_rst
let int_pm_lossy = 180 + pc_int_op
let int_pm_reset = 180 + pc_int_rst
let ca_pm = min(ca_pm_operation, ca_pm_reset)
let int_pm = min(int_pm_lossy, int_pm_reset)
let ca_loop_gain_500k = 10^(db_ca_500k / 20)
let ca_crossover_mhz = fc_ca_op / 1e6
let int_crossover_mhz = fc_int_op / 1e6
let ca_reset_crossover_mhz = fc_ca_rst / 1e6
let int_reset_crossover_mhz = fc_int_rst / 1e6
echo "ca_pm_operation_deg = $&ca_pm_operation"
echo "ca_pm_reset_deg = $&ca_pm_reset"
echo "int_pm_lossy_deg = $&int_pm_lossy"
echo "int_pm_reset_deg = $&int_pm_reset"
echo "ca_crossover_mhz = $&ca_crossover_mhz"
echo "int_crossover_mhz = $&int_crossover_mhz"
echo "ca_reset_crossover_mhz = $&ca_reset_crossover_mhz"
echo "int_reset_crossover_mhz = $&int_reset_crossover_mhz"
echo "ca_loop_gain_500k = $&ca_loop_gain_500k"
echo "ca_pm_deg = $&ca_pm"
echo "int_pm_deg = $&int_pm"
.endc
.end
