* cosim bench
* ------------------------------------------------------------------
* cosim.sp    trim search logic in d_cosim with the excitation
* ------------------------------------------------------------------

* Supply, clock and reset
vdd   vdd  0  {vdd}
vclk  clk_src  0  pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk  clk_src  clk  50

* rst_n is asserted at 5 ns rather than held low from time zero. A level present before
* the Verilog processes start is no edge, and would leave the logic unknown until the
* first clock.
vrst  rst_src  0  pwl(0 {vdd} 5n {vdd} 7n 0 10u 0 10.002u {vdd})
rrst  rst_src  rst_n  1k
crst  rst_n  0  10f

* Comparator pattern 1 0 1 1 0 0 at the six decisions, read at 49, 67, 85, 103, 121
* and 139 us, so the search ends at code 19
vcmp  cmp_src  0  pwl(0 0 40u 0 40.002u {vdd} 58u {vdd} 58.002u 0 76u 0 76.002u {vdd}
+                    112u {vdd} 112.002u 0)
rcmp  cmp_src  cmp  1k
ccmp  cmp  0  10f

* Excitation and its loads
xexc  vdd 0 clk cal exp exn cp cn phi phib half dm dmb clk_int  sam_exc
rexp  exp  sensor_p  50
cexp  sensor_p  0  15p
rexn  exn  sensor_n  50
cexn  sensor_n  0  15p
ccp   cp    0  10p
ccn   cn    0  10p
cphi  phi   0  40f
cphib phib  0  40f
chalf half  0  10f
cdm   dm    0  170f
cdmb  dmb   0  170f
cclk  clk_int  0  10f

* Logic
aadc  [clk_int rst_n cmp]  [d_clk d_rst_n d_cmp]  logic_in
.model logic_in  adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

actrl  [d_clk d_rst_n d_cmp]
+      [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_ca_rst d_int_rst d_strobe
+       d_settle d_cal_done]  sam_ctrl
.model sam_ctrl  d_cosim  simulation="ivlng" sim_args=["$ROOT/build/rtl/sam_ctrl.vvp"]
+                         delay=300p

adac  [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_ca_rst d_int_rst d_strobe
+      d_settle d_cal_done]
+     [trim5 trim4 trim3 trim2 trim1 trim0 cal ca_rst int_rst strobe settle cal_done]  logic_out
.model logic_out  dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                             t_rise=1n t_fall=1n

.control
set num_threads=1
save rst_n cal_done trim5 trim4 trim3 trim2 trim1 trim0
tran 1n 142u 0 20n

let mid = 0.5*v(rst_n)[length(rst_n) - 1]
meas tran release  when v(rst_n)=$&mid     rise=1
meas tran done     when v(cal_done)=$&mid  rise=1
let cal_done_us = (done - release)*1e6

meas tran bit5  find v(trim5) at=141u
meas tran bit4  find v(trim4) at=141u
meas tran bit3  find v(trim3) at=141u
meas tran bit2  find v(trim2) at=141u
meas tran bit1  find v(trim1) at=141u
meas tran bit0  find v(trim0) at=141u
let high = 2*mid
let code = floor(bit5/high + 0.5)*32 + floor(bit4/high + 0.5)*16 + floor(bit3/high + 0.5)*8
+        + floor(bit2/high + 0.5)*4 + floor(bit1/high + 0.5)*2 + floor(bit0/high + 0.5)

echo "cal_done_us = $&cal_done_us"
echo "code = $&code"
.endc

.end
