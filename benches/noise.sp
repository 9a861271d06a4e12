* ------------------------------------------------------------------
* noise.sp    capacitance resolution estimate from .noise
* ------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the clocked channel is
* estimated from two small-signal runs. The charge amplifier's output
* noise at the odd harmonics of 500 kHz is folded to DC with the
* square-wave weights 8/(pi k)^2, the integrator adds its own noise
* referred to its input, and the sum in a 1 kHz band is scaled to
* capacitance by 2 Cf / vdd.

.include $ROOT/benches/sensor.spice

* ------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------
vdd     vdd 0 {vdd}
vlow    low 0 0
vhigh   high 0 {vdd}
xbias   vdd 0 high ib_ca ib_int sam_bias
xvcm    vdd 0 low vcm vcm_ca sam_vcm

* ------------------------------------------------------------------
* Charge amplifier in operation, code 32, phases held
* ------------------------------------------------------------------
vexp    exp 0 dc 0 ac 1
vexn    exn 0 {vdd}
xsensor exp exn sens high high low low sensor4
xcal    sens cp cn sam_calcap
rcp     cp 0 50
rcn     cn 0 50
xca     vdd 0 sens ca_out ca_out vcm_ca ib_ca low high low high low low low low low low vdd sam_ca
xdemod  ca_out vcm low high ina_ca inb_ca vdd 0 sam_demod
rina    ina_ca vcm 1.27meg
rinb    inb_ca vcm 1.27meg

* ------------------------------------------------------------------
* Integrator in operation, driven from ina
* ------------------------------------------------------------------
vina    ina vcm dc 0 ac 1
xinteg  vdd 0 ina vcm vcm out out ib_int low low vdd sam_integ
xcomp   vdd 0 out vcm low cmp sam_comp
cout    out 0 10p

.control
set num_threads=1
op
set vsupply = "$&v(vdd)"
noise v(ca_out) vexp lin 40 0.5meg 20meg
setplot noise1
let harmonic = frequency / 500e3
let odd = harmonic - 2 * floor(harmonic / 2)
let weight = odd * 8 / (pi * pi * harmonic * harmonic)
let folded = mean(weight * onoise_spectrum * onoise_spectrum) * length(weight)
set folded = "$&folded"
noise v(out, vcm) vina dec 20 1 1k
setplot noise4
let integrator_uv = 1e6 * inoise_total
let ca_uv = 1e6 * sqrt($folded * 1000)
let resolution_ff = 1e15 * 2 * 10p * sqrt($folded * 1000 + inoise_total * inoise_total) / $vsupply
echo "ca_noise_uv = $&ca_uv"
echo "integrator_noise_uv = $&integrator_uv"
echo "resolution_ff = $&resolution_ff"
.endc
.end
