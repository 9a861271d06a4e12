* ------------------------------------------------------------------
* psrr.sp    charge-amplifier supply rejection at 500 kHz
* ------------------------------------------------------------------
* Only vdd carries the ripple. The sensor and cal-pair drive levels are
* quiet bench sources, because a driver output at VDD is the ratiometric
* signal path. Bias, references, demodulator and integrator are the
* channel's own cells, on the rippling supply.

.param supply_ac = 1
.param probe_v   = 0
.param probe_i   = 0

vdd      vdd       0  dc {vdd} ac {supply_ac}
vhi      drive_hi  0  {vdd}

* ------------------------------------------------------------------
* One charge amplifier with its neighbours
* ------------------------------------------------------------------
* phi_level, phib_level and code_level are tied to vdd or 0; the logic
* inputs see them through 1 kOhm.
.subckt psrr_case vdd drive_hi phi_level phib_level code_level ca_out amp
rphi    phi     phi_level   1k
rphib   phib    phib_level  1k
rhalf   half    0           1k
rrst    rst     0           1k
ren     en      vdd         1k
rtrim5  trim5   code_level  1k
rtrim4  trim4   code_level  1k
rtrim3  trim3   code_level  1k
rtrim2  trim2   code_level  1k
rtrim1  trim1   code_level  1k
rtrim0  trim0   code_level  1k
rlow    low     0           1k
xbias   vdd 0 en ib_ca ib_int                        sam_bias
xvcm    vdd 0 low vcm vcm_ca                         sam_vcm
xca     vdd 0 sens ca_out amp vcm_ca ib_ca phi phib half
+       trim5 trim4 trim3 trim2 trim1 trim0 rst en   sam_ca
xcal    sens cp cn                                   sam_calcap
rcp     cp 0 50
rcn     cn 0 50

* sensor arms at x = 0 behind 50 ohm, and the sensor node's parasitic
csp     sens sp 10p
csn     sens sn 10p
rsp     sp drive_hi 50
rsn     sn 0 50
cpar    sens 0 5p

* demodulator with phases held, into the lossy integrator
xdemod  ca_out vcm phi_level phib_level ina inb vdd 0   sam_demod
xinteg  vdd 0 ina inb vcm out out ib_int low low en  sam_integ
cout    out 0 10p
cw      ca_out 0 20f
.ends psrr_case

* code 63 with phi high, and code 0 with phi low
xhi     vdd drive_hi vdd 0 vdd out_hi amp_hi         psrr_case
xlo     vdd drive_hi 0 vdd 0 out_lo out_lo           psrr_case

* Loop probe in the code 63 case, open only while the loop gain is taken
vinj    out_hi amp_hi dc 0 ac {probe_v}
iinj    0 out_hi dc 0 ac {probe_i}

.control
set num_threads=1
save v(out_hi) v(out_lo) v(amp_hi) i(vinj)
ac dec 20 10k 10meg
meas ac supply_gain_code63_db find vdb(out_hi) at=500k
meas ac supply_gain_code0_db find vdb(out_lo) at=500k
let psrr_hi = -supply_gain_code63_db
let psrr_lo = -supply_gain_code0_db
let ca_psrr = min(psrr_hi, psrr_lo)
echo "ca_psrr_code63_db = $&psrr_hi"
echo "ca_psrr_code0_db = $&psrr_lo"
echo "ca_psrr_db = $&ca_psrr"

* loop gain at 500 kHz by Tian's method, supply quiet
alterparam supply_ac = 0
alterparam probe_v = 1
reset
ac dec 20 10k 10meg
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 20 10k 10meg
let tv = -ac2.v(amp_hi) / ac2.v(out_hi)
let ia = -ac3.i(vinj)
let ti = -ia / (ia + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
meas ac loop_500k_db find loop_db at=500k
let ca_loop_gain_500k = 10^(loop_500k_db / 20)
echo "ca_loop_gain_500k = $&ca_loop_gain_500k"
.endc
.end
