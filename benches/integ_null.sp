* ------------------------------------------------------------------
* integ_null.sp    calibration null against the lossy output
* ------------------------------------------------------------------
* ca_out sits 3 mV above vcm. The commutated offset must leave the output
* after eight whole cycles of integration from reset equal to the settled
* lossy output, so that the calibration null is the operating null.

* ------------------------------------------------------------------
* Supply, clock, controls
* ------------------------------------------------------------------
vdd     vdd 0 {vdd}
vclk    clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk    clk_src clk 50
ven     en_src 0 {vdd}
ren     en_src en 1k
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rsettle settle_src settle 1k
vrst    rst_src 0 pwl(0 {vdd} 40u {vdd} 40.002u 0)
rrst    rst_src int_rst 1k
vcal    cal_src 0 pwl(0 {vdd} 57u {vdd} 57.002u 0)
rcal    cal_src cal 1k
vlow    low 0 0

* ------------------------------------------------------------------
* Blocks around the integrator
* ------------------------------------------------------------------
xbias   vdd 0 en ib_ca ib_int sam_bias
xvcm    vdd 0 settle vcm vcm_ca sam_vcm
xexc    vdd 0 clk low exp exn cp cn phi phib half dm dmb clk_int sam_exc
vca     ca_src vcm 3m
rca     ca_src ca_out 100
xdemod  ca_out vcm dm dmb ina inb vdd 0 sam_demod
xinteg  vdd 0 ina inb vcm out out ib_int cal int_rst en sam_integ
xcomp   vdd 0 out vcm low cmp sam_comp
cout    out 0 10p
cvcm    vcm 0 10p
rca_ib  ib_ca 0 50k
cexp    exp 0 15p
cexn    exn 0 15p

.control
set num_threads=1
save v(out) v(vcm)
tran 10n 200u
let diff = v(out) - v(vcm)
meas tran null_int find diff at=56.0025u
meas tran lossy avg diff from=180u to=200u
let null_int_mv = 1e3 * null_int
let lossy_mv = 1e3 * lossy
let null_diff_mv = null_int_mv - lossy_mv
echo "null_int_mv = $&null_int_mv"
echo "lossy_mv = $&lossy_mv"
echo "null_diff_mv = $&null_diff_mv"
.endc
.end
