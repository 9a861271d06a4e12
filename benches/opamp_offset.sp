* ------------------------------------------------------------------
* opamp_offset.sp    op-amp input offset, follower at mid-supply
* ------------------------------------------------------------------
vdd     vdd 0 {vdd}
vin     in 0 {vdd/2}
xbias   vdd 0 vdd ib_ca ib_int sam_bias
xca     vdd 0 in out_ca out_ca ib_ca vdd sam_opamp cc=0.9p rc=10k
xint    vdd 0 in out_int out_int ib_int vdd sam_opamp cc=6p rc=3k
cca     out_ca 0 10p
cint    out_int 0 10p

.control
set num_threads=1
op
let vos_ca_mv = 1e3 * (v(out_ca) - v(in))
let vos_int_mv = 1e3 * (v(out_int) - v(in))
echo "vos_ca_mv = $&vos_ca_mv"
echo "vos_int_mv = $&vos_int_mv"
.endc
.end
