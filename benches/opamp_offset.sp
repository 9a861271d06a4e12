* ------------------------------------------------------------------
* opamp_offset.sp    op-amp input offsets in their own cells
* ------------------------------------------------------------------
* Both cells are held in reset, where each op-amp follows its reference:
* the charge amplifier through its reset resistor, the integrator with
* Cint shorted. Run with --samples for the spread.
vdd     vdd 0 {vdd}
vref    ref 0 {vdd/2}
rhold   hold vdd 1k
rlow    low 0 1k
xbias   vdd 0 vdd ib_ca ib_int sam_bias
xca     vdd 0 sens out_ca out_ca ref ib_ca low low low
+       low low low low low low hold vdd           sam_ca
xcal    sens cp cn                                 sam_calcap
rcp     cp 0 50
rcn     cn 0 50
csens   sens 0 25p
xint    vdd 0 ref ref ref out_int out_int ib_int hold hold vdd  sam_integ
cint    out_int 0 10p

.control
set num_threads=1
op
let vos_ca_mv = 1e3 * (v(out_ca) - v(ref))
let vos_int_mv = 1e3 * (v(out_int) - v(ref))
echo "vos_ca_mv = $&vos_ca_mv"
echo "vos_int_mv = $&vos_int_mv"
.endc
.end
