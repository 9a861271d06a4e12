* ------------------------------------------------------------------
* psrr.sp    charge-amplifier supply rejection at 500 kHz
* ------------------------------------------------------------------

.param sw    = 0
.param cc_ca = 0.9p   rc_ca = 10k

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
* Only vdd carries the ripple. The sensor and cal-pair drive levels are quiet
* bench sources, because a driver output at VDD is the ratiometric signal
* path. vcm_ca and ib come from the channel's own sam_vcm and sam_bias.
vdd      vdd       0  dc {vdd} ac 1
vhi      drive_hi  0  {vdd}
vcmref   vcm_ref   0  {vdd/2}
vcmca    vcm_ca    0  {vdd/2}

* ------------------------------------------------------------------
* Code 63, phi high
* ------------------------------------------------------------------
xca_hi vdd 0 sens_hi out_hi vcm_hi ib_hi phi_hi phib_hi half_hi trim5_hi trim4_hi trim3_hi trim2_hi trim1_hi trim0_hi rst_hi en_hi sam_ca
rphi_hi   phi_hi   vdd      1k
rphib_hi  phib_hi  0  1k
rhalf_hi  half_hi  0        1k
rrst_hi   rst_hi   0        1k
ren_hi    en_hi    vdd      1k
rtrim5_hi trim5_hi vdd 1k
rtrim4_hi trim4_hi vdd 1k
rtrim3_hi trim3_hi vdd 1k
rtrim2_hi trim2_hi vdd 1k
rtrim1_hi trim1_hi vdd 1k
rtrim0_hi trim0_hi vdd 1k
xvcm_hi   vdd 0 0 vcmd_hi vcm_hi sam_vcm
xbias_hi  vdd 0 en_hi ib_hi ibi_hi sam_bias
rbi_hi    ibi_hi 0 50k
csp_hi    sens_hi sp_hi 10p
csn_hi    sens_hi sn_hi 10p
rsp_hi    sp_hi drive_hi 50
rsn_hi    sn_hi 0 50
cpar_hi   sens_hi 0 5p
xcal_hi   sens_hi cp_hi cn_hi sam_calcap
rcp_hi    cp_hi 0 50
rcn_hi    cn_hi 0 50
xdm_hi    out_hi vcmd_hi vdd 0 ina_hi inb_hi vdd 0 sam_demod
xra_hi    ina_hi vcmd_hi 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
xrb_hi    inb_hi vcmd_hi 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
cw_hi     out_hi 0 20f

* ------------------------------------------------------------------
* Code 0, phi low
* ------------------------------------------------------------------
xca_lo vdd 0 sens_lo out_lo vcm_lo ib_lo phi_lo phib_lo half_lo trim5_lo trim4_lo trim3_lo trim2_lo trim1_lo trim0_lo rst_lo en_lo sam_ca
rphi_lo   phi_lo   0      1k
rphib_lo  phib_lo  vdd  1k
rhalf_lo  half_lo  0        1k
rrst_lo   rst_lo   0        1k
ren_lo    en_lo    vdd      1k
rtrim5_lo trim5_lo 0 1k
rtrim4_lo trim4_lo 0 1k
rtrim3_lo trim3_lo 0 1k
rtrim2_lo trim2_lo 0 1k
rtrim1_lo trim1_lo 0 1k
rtrim0_lo trim0_lo 0 1k
xvcm_lo   vdd 0 0 vcmd_lo vcm_lo sam_vcm
xbias_lo  vdd 0 en_lo ib_lo ibi_lo sam_bias
rbi_lo    ibi_lo 0 50k
csp_lo    sens_lo sp_lo 10p
csn_lo    sens_lo sn_lo 10p
rsp_lo    sp_lo drive_hi 50
rsn_lo    sn_lo 0 50
cpar_lo   sens_lo 0 5p
xcal_lo   sens_lo cp_lo cn_lo sam_calcap
rcp_lo    cp_lo 0 50
rcn_lo    cn_lo 0 50
xdm_lo    out_lo vcmd_lo vdd 0 ina_lo inb_lo vdd 0 sam_demod
xra_lo    ina_lo vcmd_lo 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
xrb_lo    inb_lo vcmd_lo 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
cw_lo     out_lo 0 20f

* ------------------------------------------------------------------
* Loop gain replica of the CA in operation
* ------------------------------------------------------------------
* The replica has its own quiet supply, so only the Tian probe excites it.
vdd_lg   vdd_lg    0  {vdd}
xoa_ca_normal vdd_lg 0 vcm_ca sens_ca_normal a_ca_normal ib_ca_normal vdd_lg sam_opamp cc={cc_ca} rc={rc_ca}
iib_ca_normal vdd_lg ib_ca_normal 10u
vinj_ca_normal b_ca_normal a_ca_normal dc 0 ac {1-sw}
iinj_ca_normal 0 b_ca_normal dc 0 ac {sw}
Xcf_ca_normal_1 sens_ca_normal b_ca_normal sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_normal_2 sens_ca_normal b_ca_normal sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_normal_3 sens_ca_normal b_ca_normal sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_normal_4 sens_ca_normal b_ca_normal sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_normal_5 sens_ca_normal b_ca_normal sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_normal_6 sens_ca_normal b_ca_normal sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_normal_7 sens_ca_normal b_ca_normal sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_normal_8 sens_ca_normal b_ca_normal sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
xrf_ca_normal sens_ca_normal b_ca_normal 0 sky130_fd_pr__res_high_po_0p35 L=1002 mult=1 m=1
xrr_ca_normal sens_ca_normal mid_ca_normal 0 sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
xsn_ca_normal mid_ca_normal 0 b_ca_normal 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsp_ca_normal mid_ca_normal vdd_lg b_ca_normal vdd_lg sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
csp_ca_normal sens_ca_normal sp_ca_normal 10p
csn_ca_normal sens_ca_normal sn_ca_normal 10p
rsp_ca_normal sp_ca_normal vdd_lg 50
rsn_ca_normal sn_ca_normal 0 50
cpar_ca_normal sens_ca_normal 0 5p
xcal_ca_normal sens_ca_normal cp_ca_normal cn_ca_normal sam_calcap
rcp_ca_normal cp_ca_normal 0 50
rcn_ca_normal cn_ca_normal 0 50
xtrim_ca_normal sens_ca_normal 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
cw_ca_normal b_ca_normal 0 20f
xdm_ca_normal b_ca_normal vcm_ref vdd_lg 0 ina_ca_normal inb_ca_normal vdd_lg 0 sam_demod
xra_ca_normal ina_ca_normal vcm_ref 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
xrb_ca_normal inb_ca_normal vcm_ref 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(out_hi) v(out_lo) v(a_ca_normal) v(b_ca_normal) i(vinj_ca_normal)
ac dec 20 10k 10meg
meas ac supply_gain_code63_db find vdb(out_hi) at=500k
meas ac supply_gain_code0_db find vdb(out_lo) at=500k
let psrr_hi = -supply_gain_code63_db
let psrr_lo = -supply_gain_code0_db
let ca_psrr = min(psrr_hi, psrr_lo)
echo "ca_psrr_code63_db = $&psrr_hi"
echo "ca_psrr_code0_db = $&psrr_lo"
echo "ca_psrr_db = $&ca_psrr"
alterparam sw=1
reset
ac dec 20 10k 10meg
let tv = -ac1.v(a_ca_normal)/ac1.v(b_ca_normal)
let ia = -i(vinj_ca_normal)
let ti = -ia/(ia+1)
let tl = (tv*ti-1)/(tv+ti+2)
let tdb = db(tl)
meas ac gdb_500k find tdb at=500k
let ca_loop_gain_500k = 10^(gdb_500k/20)
echo "ca_loop_gain_500k = $&ca_loop_gain_500k"
.endc
.end
