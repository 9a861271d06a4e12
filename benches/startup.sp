* startup bench
* ------------------------------------------------------------------
* startup.sp    bias and reference start-up after enable and ramp
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* One bias with its loads
* ------------------------------------------------------------------
* The bias feeds the ib pins of the charge amplifier and the integrator,
* both held in reset as the logic holds them until the search starts.
.subckt start_case vdd en
xbias   vdd 0 en ib_ca ib_int                       sam_bias
vca     ib_ca   ca_ib   0
vint    ib_int  int_ib  0
rsettle settle  0  1k
rhold   hold    vdd  1k
rlow    low     0    1k
xvcm    vdd 0 settle vcm vcm_ca                     sam_vcm
xca     vdd 0 sens ca_out ca_out vcm_ca ca_ib low low low
+       low low low low low low hold en             sam_ca
xcal    sens cp cn                                  sam_calcap
rcp     cp 0 50
rcn     cn 0 50
csens   sens 0 25p
xinteg  vdd 0 vcm vcm vcm out out int_ib hold hold en  sam_integ
cint    out     0  10p
.ends start_case

* ------------------------------------------------------------------
* Case 1: steady supply, enable at 5 us
* ------------------------------------------------------------------
vdd1    vdd1    0  {vdd}
ven1    en1_src 0  pwl(0 0 5u 0 5.002u {vdd})
ren1    en1_src en1  1k
x1      vdd1 en1  start_case

* ------------------------------------------------------------------
* Case 2: enable tied to the supply, 10 us ramp from 1 us
* ------------------------------------------------------------------
vdd2    vdd2    0  pwl(0 0 1u 0 11u {vdd})
x2      vdd2 vdd2 start_case

* ------------------------------------------------------------------
* Case 3: the same ramp with enable low, enable at 20 us
* ------------------------------------------------------------------
vdd3    vdd3    0  pwl(0 0 1u 0 11u {vdd})
ven3    en3_src 0  pwl(0 0 20u 0 20.002u {vdd})
ren3    en3_src en3  1k
x3      vdd3 en3  start_case

* ------------------------------------------------------------------
* Case 4: references after a supply step with settle high
* ------------------------------------------------------------------
* vcm carries the comparator's inn, idle with strobe low, and a bench source
* stands in for the integrator output on inp.
vdd4    vdd4    0  pwl(0 0 1u 0 1.1u {vdd})
rsettle vdd4    settle4  1k
xvcm4   vdd4 0 settle4 vcm4 vcm_ca4                 sam_vcm
vstrobe strobe4 0  0
vout4   out4_src 0  pwl(0 0 1u 0 1.1u {vdd/2})
rout4   out4_src out4  1k
xcomp4  vdd4 0 out4 vcm4 strobe4 cmp4               sam_comp

* Gear integration, because trapezoidal ringing in the gate capacitance
* of the ib diodes shows up as a false drift of the measured currents.
.option method=gear

.control
set num_threads=1
save v.x1.vca#branch v.x1.vint#branch v.x2.vca#branch v.x2.vint#branch
+    v.x3.vca#branch v.x3.vint#branch vcm4 vcm_ca4
tran 10n 50u

* Settling after each start
* Each case starts at its enable edge or where its ramp passes 90 % of vdd,
* and ends at the last sample outside 5 % of the final current. A final
* current under 1 uA adds 100 us, so a bias that never starts cannot pass.
let current = v.x1.vca#branch
let outside = abs(current - current[length(current) - 1]) gt 0.05 * current[length(current) - 1]
let settle_ca1 = (vecmax(outside * time) - 5u) * 1e6 + 100 * (current[length(current) - 1] lt 1u)
let current = v.x1.vint#branch
let outside = abs(current - current[length(current) - 1]) gt 0.05 * current[length(current) - 1]
let settle_int1 = (vecmax(outside * time) - 5u) * 1e6 + 100 * (current[length(current) - 1] lt 1u)
let settle_case1 = max(max(settle_ca1, settle_int1), 0)
echo "settle_case1_us = $&settle_case1"

let current = v.x2.vca#branch
let outside = abs(current - current[length(current) - 1]) gt 0.05 * current[length(current) - 1]
let settle_ca2 = (vecmax(outside * time) - 10u) * 1e6 + 100 * (current[length(current) - 1] lt 1u)
let current = v.x2.vint#branch
let outside = abs(current - current[length(current) - 1]) gt 0.05 * current[length(current) - 1]
let settle_int2 = (vecmax(outside * time) - 10u) * 1e6 + 100 * (current[length(current) - 1] lt 1u)
let settle_case2 = max(max(settle_ca2, settle_int2), 0)
echo "settle_case2_us = $&settle_case2"

let current = v.x3.vca#branch
let outside = abs(current - current[length(current) - 1]) gt 0.05 * current[length(current) - 1]
let settle_ca3 = (vecmax(outside * time) - 20u) * 1e6 + 100 * (current[length(current) - 1] lt 1u)
let current = v.x3.vint#branch
let outside = abs(current - current[length(current) - 1]) gt 0.05 * current[length(current) - 1]
let settle_int3 = (vecmax(outside * time) - 20u) * 1e6 + 100 * (current[length(current) - 1] lt 1u)
let settle_case3 = max(max(settle_ca3, settle_int3), 0)
echo "settle_case3_us = $&settle_case3"

let worst = max(max(settle_case1, settle_case2), settle_case3)
echo "settle_us = $&worst"

* Bias current
let ca_current = v.x1.vca#branch
let bias = ca_current[length(ca_current) - 1] * 1e6
let int_current = v.x1.vint#branch
let bias_int = int_current[length(int_current) - 1] * 1e6
echo "bias_ua = $&bias"
echo "bias_int_ua = $&bias_int"

* References
meas tran vcm_v find v(vcm4) at=50u
meas tran vcm_ca_v find v(vcm_ca4) at=50u
meas tran vcm_ca_20us find v(vcm_ca4) at=21.1u
let vcm_ca_error = (vcm_ca_20us - vcm_ca_v) * 1e3
echo "vcm_ca_error_mv = $&vcm_ca_error"
.endc

.end
