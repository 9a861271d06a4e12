* ------------------------------------------------------------------
* stability.sp    op-amp phase margin in circuit
* ------------------------------------------------------------------

.param sw     = 0
.param cc_ca  = 0.9p   rc_ca  = 10k
.param cc_int = 6p     rc_int = 3k

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vdd    vdd    0  {vdd}
vcmca  vcm_ca 0  {vdd/2}
vcmi   vcm    0  {vdd/2}

* ------------------------------------------------------------------
* Charge amplifier, normal
* ------------------------------------------------------------------
xoa_ca_normal vdd 0 vcm_ca sens_ca_normal a_ca_normal ib_ca_normal vdd sam_opamp cc={cc_ca} rc={rc_ca}
iib_ca_normal vdd ib_ca_normal 10u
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
xsp_ca_normal mid_ca_normal vdd b_ca_normal vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
csp_ca_normal sens_ca_normal sp_ca_normal 10p
csn_ca_normal sens_ca_normal sn_ca_normal 10p
rsp_ca_normal sp_ca_normal vdd 50
rsn_ca_normal sn_ca_normal 0 50
cpar_ca_normal sens_ca_normal 0 5p
xcal_ca_normal sens_ca_normal cp_ca_normal cn_ca_normal sam_calcap
rcp_ca_normal cp_ca_normal 0 50
rcn_ca_normal cn_ca_normal 0 50
xtrim_ca_normal sens_ca_normal 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
cw_ca_normal b_ca_normal 0 20f
xdm_ca_normal b_ca_normal vcm vdd 0 ina_ca_normal inb_ca_normal vdd 0 sam_demod
xra_ca_normal ina_ca_normal vcm 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
xrb_ca_normal inb_ca_normal vcm 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1

* ------------------------------------------------------------------
* Charge amplifier, reset
* ------------------------------------------------------------------
xoa_ca_reset vdd 0 vcm_ca sens_ca_reset a_ca_reset ib_ca_reset vdd sam_opamp cc={cc_ca} rc={rc_ca}
iib_ca_reset vdd ib_ca_reset 10u
vinj_ca_reset b_ca_reset a_ca_reset dc 0 ac {1-sw}
iinj_ca_reset 0 b_ca_reset dc 0 ac {sw}
Xcf_ca_reset_1 sens_ca_reset b_ca_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_reset_2 sens_ca_reset b_ca_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_reset_3 sens_ca_reset b_ca_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_reset_4 sens_ca_reset b_ca_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_reset_5 sens_ca_reset b_ca_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_reset_6 sens_ca_reset b_ca_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_reset_7 sens_ca_reset b_ca_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcf_ca_reset_8 sens_ca_reset b_ca_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
xrf_ca_reset sens_ca_reset b_ca_reset 0 sky130_fd_pr__res_high_po_0p35 L=1002 mult=1 m=1
xrr_ca_reset sens_ca_reset mid_ca_reset 0 sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
xsn_ca_reset mid_ca_reset vdd b_ca_reset 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsp_ca_reset mid_ca_reset 0 b_ca_reset vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
csp_ca_reset sens_ca_reset sp_ca_reset 10p
csn_ca_reset sens_ca_reset sn_ca_reset 10p
rsp_ca_reset sp_ca_reset vdd 50
rsn_ca_reset sn_ca_reset 0 50
cpar_ca_reset sens_ca_reset 0 5p
xcal_ca_reset sens_ca_reset cp_ca_reset cn_ca_reset sam_calcap
rcp_ca_reset cp_ca_reset 0 50
rcn_ca_reset cn_ca_reset 0 50
xtrim_ca_reset sens_ca_reset 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
cw_ca_reset b_ca_reset 0 20f
xdm_ca_reset b_ca_reset vcm vdd 0 ina_ca_reset inb_ca_reset vdd 0 sam_demod
xra_ca_reset ina_ca_reset vcm 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
xrb_ca_reset inb_ca_reset vcm 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1

* ------------------------------------------------------------------
* Integrator, lossy
* ------------------------------------------------------------------
xoa_int_lossy vdd 0 p_int_lossy n_int_lossy a_int_lossy ib_int_lossy vdd sam_opamp cc={cc_int} rc={rc_int}
iib_int_lossy vdd ib_int_lossy 10u
vinj_int_lossy b_int_lossy a_int_lossy dc 0 ac {1-sw}
iinj_int_lossy 0 b_int_lossy dc 0 ac {sw}
xdm_int_lossy ca_int_lossy vcm vdd 0 ia_int_lossy ib2_int_lossy vdd 0 sam_demod
rca_int_lossy ca_int_lossy vcm_ca 1k
xrin_int_lossy ia_int_lossy n_int_lossy 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
xrip_int_lossy ib2_int_lossy p_int_lossy 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
Xci_int_lossy_1 n_int_lossy b_int_lossy sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_lossy_2 n_int_lossy b_int_lossy sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_lossy_3 n_int_lossy b_int_lossy sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_lossy_4 n_int_lossy b_int_lossy sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_lossy_5 n_int_lossy b_int_lossy sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_lossy_6 n_int_lossy b_int_lossy sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_lossy_7 n_int_lossy b_int_lossy sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_lossy_8 n_int_lossy b_int_lossy sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_lossy_1 p_int_lossy vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_lossy_2 p_int_lossy vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_lossy_3 p_int_lossy vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_lossy_4 p_int_lossy vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_lossy_5 p_int_lossy vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_lossy_6 p_int_lossy vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_lossy_7 p_int_lossy vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_lossy_8 p_int_lossy vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
cwn_int_lossy n_int_lossy 0 20f
cwp_int_lossy p_int_lossy 0 20f
cl_int_lossy b_int_lossy 0 10p
rcmp_int_lossy b_int_lossy cmp_int_lossy 20k
ccmp_int_lossy cmp_int_lossy 0 10p
xrfn_int_lossy n_int_lossy b_int_lossy 0 sky130_fd_pr__res_high_po_0p35 L=1594 mult=1 m=1
xrfp_int_lossy p_int_lossy vcm 0 sky130_fd_pr__res_high_po_0p35 L=1594 mult=1 m=1

* ------------------------------------------------------------------
* Integrator, integrating
* ------------------------------------------------------------------
xoa_int_integrating vdd 0 p_int_integrating n_int_integrating a_int_integrating ib_int_integrating vdd sam_opamp cc={cc_int} rc={rc_int}
iib_int_integrating vdd ib_int_integrating 10u
vinj_int_integrating b_int_integrating a_int_integrating dc 0 ac {1-sw}
iinj_int_integrating 0 b_int_integrating dc 0 ac {sw}
xdm_int_integrating ca_int_integrating vcm vdd 0 ia_int_integrating ib2_int_integrating vdd 0 sam_demod
rca_int_integrating ca_int_integrating vcm_ca 1k
xrin_int_integrating ia_int_integrating n_int_integrating 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
xrip_int_integrating ib2_int_integrating p_int_integrating 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
Xci_int_integrating_1 n_int_integrating b_int_integrating sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_integrating_2 n_int_integrating b_int_integrating sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_integrating_3 n_int_integrating b_int_integrating sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_integrating_4 n_int_integrating b_int_integrating sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_integrating_5 n_int_integrating b_int_integrating sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_integrating_6 n_int_integrating b_int_integrating sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_integrating_7 n_int_integrating b_int_integrating sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_integrating_8 n_int_integrating b_int_integrating sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_integrating_1 p_int_integrating vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_integrating_2 p_int_integrating vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_integrating_3 p_int_integrating vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_integrating_4 p_int_integrating vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_integrating_5 p_int_integrating vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_integrating_6 p_int_integrating vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_integrating_7 p_int_integrating vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_integrating_8 p_int_integrating vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
cwn_int_integrating n_int_integrating 0 20f
cwp_int_integrating p_int_integrating 0 20f
cl_int_integrating b_int_integrating 0 10p
* With Rint open nothing holds the output at DC, so a 1 MH inductor across
* Cint sets the operating point only (6 GOhm at 1 kHz, the lowest frequency run).
ldc_int_integrating n_int_integrating b_int_integrating 1meg
rcmp_int_integrating b_int_integrating cmp_int_integrating 20k
ccmp_int_integrating cmp_int_integrating 0 10p

* ------------------------------------------------------------------
* Integrator, reset
* ------------------------------------------------------------------
xoa_int_reset vdd 0 p_int_reset n_int_reset a_int_reset ib_int_reset vdd sam_opamp cc={cc_int} rc={rc_int}
iib_int_reset vdd ib_int_reset 10u
vinj_int_reset b_int_reset a_int_reset dc 0 ac {1-sw}
iinj_int_reset 0 b_int_reset dc 0 ac {sw}
xdm_int_reset ca_int_reset vcm vdd 0 ia_int_reset ib2_int_reset vdd 0 sam_demod
rca_int_reset ca_int_reset vcm_ca 1k
xrin_int_reset ia_int_reset n_int_reset 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
xrip_int_reset ib2_int_reset p_int_reset 0 sky130_fd_pr__res_high_po_0p35 L=1273 mult=1 m=1
Xci_int_reset_1 n_int_reset b_int_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_reset_2 n_int_reset b_int_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_reset_3 n_int_reset b_int_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_reset_4 n_int_reset b_int_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_reset_5 n_int_reset b_int_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_reset_6 n_int_reset b_int_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_reset_7 n_int_reset b_int_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xci_int_reset_8 n_int_reset b_int_reset sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_reset_1 p_int_reset vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_reset_2 p_int_reset vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_reset_3 p_int_reset vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_reset_4 p_int_reset vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_reset_5 p_int_reset vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_reset_6 p_int_reset vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_reset_7 p_int_reset vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
Xcv_int_reset_8 p_int_reset vcm sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
cwn_int_reset n_int_reset 0 20f
cwp_int_reset p_int_reset 0 20f
cl_int_reset b_int_reset 0 10p
rcmp_int_reset b_int_reset cmp_int_reset 20k
ccmp_int_reset cmp_int_reset 0 10p
xrfn_int_reset n_int_reset b_int_reset 0 sky130_fd_pr__res_high_po_0p35 L=1594 mult=1 m=1
xrfp_int_reset p_int_reset vcm 0 sky130_fd_pr__res_high_po_0p35 L=1594 mult=1 m=1
xsn_int_reset n_int_reset vdd b_int_reset 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsp_int_reset n_int_reset 0 b_int_reset vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsnp_int_reset p_int_reset vdd vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xspp_int_reset p_int_reset 0 vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.control
set num_threads=1
save v(a_ca_normal) v(b_ca_normal) i(vinj_ca_normal) v(a_ca_reset) v(b_ca_reset) i(vinj_ca_reset) v(a_int_lossy) v(b_int_lossy) i(vinj_int_lossy) v(a_int_integrating) v(b_int_integrating) i(vinj_int_integrating) v(a_int_reset) v(b_int_reset) i(vinj_int_reset)
ac dec 40 1k 1g
alterparam sw=1
reset
ac dec 40 1k 1g

* ca normal
let tv_ca_normal = -ac1.v(a_ca_normal)/ac1.v(b_ca_normal)
let ia_ca_normal = -i(vinj_ca_normal)
let ti_ca_normal = -ia_ca_normal/(ia_ca_normal+1)
let t_ca_normal = (tv_ca_normal*ti_ca_normal-1)/(tv_ca_normal+ti_ca_normal+2)
let tdb_ca_normal = db(t_ca_normal)
let tph_ca_normal = 180/pi*phase(t_ca_normal)
meas ac fc_ca_normal when tdb_ca_normal=0 fall=last
meas ac ph_ca_normal find tph_ca_normal when tdb_ca_normal=0 fall=last
let ca_pm_normal = 180 + ph_ca_normal

* ca reset
let tv_ca_reset = -ac1.v(a_ca_reset)/ac1.v(b_ca_reset)
let ia_ca_reset = -i(vinj_ca_reset)
let ti_ca_reset = -ia_ca_reset/(ia_ca_reset+1)
let t_ca_reset = (tv_ca_reset*ti_ca_reset-1)/(tv_ca_reset+ti_ca_reset+2)
let tdb_ca_reset = db(t_ca_reset)
let tph_ca_reset = 180/pi*phase(t_ca_reset)
meas ac fc_ca_reset when tdb_ca_reset=0 fall=last
meas ac ph_ca_reset find tph_ca_reset when tdb_ca_reset=0 fall=last
let ca_pm_reset = 180 + ph_ca_reset

* int lossy
let tv_int_lossy = -ac1.v(a_int_lossy)/ac1.v(b_int_lossy)
let ia_int_lossy = -i(vinj_int_lossy)
let ti_int_lossy = -ia_int_lossy/(ia_int_lossy+1)
let t_int_lossy = (tv_int_lossy*ti_int_lossy-1)/(tv_int_lossy+ti_int_lossy+2)
let tdb_int_lossy = db(t_int_lossy)
let tph_int_lossy = 180/pi*phase(t_int_lossy)
meas ac fc_int_lossy when tdb_int_lossy=0 fall=last
meas ac ph_int_lossy find tph_int_lossy when tdb_int_lossy=0 fall=last
let int_pm_lossy = 180 + ph_int_lossy

* int integrating
let tv_int_integrating = -ac1.v(a_int_integrating)/ac1.v(b_int_integrating)
let ia_int_integrating = -i(vinj_int_integrating)
let ti_int_integrating = -ia_int_integrating/(ia_int_integrating+1)
let t_int_integrating = (tv_int_integrating*ti_int_integrating-1)/(tv_int_integrating+ti_int_integrating+2)
let tdb_int_integrating = db(t_int_integrating)
let tph_int_integrating = 180/pi*phase(t_int_integrating)
meas ac fc_int_integrating when tdb_int_integrating=0 fall=last
meas ac ph_int_integrating find tph_int_integrating when tdb_int_integrating=0 fall=last
let int_pm_integrating = 180 + ph_int_integrating

* int reset
let tv_int_reset = -ac1.v(a_int_reset)/ac1.v(b_int_reset)
let ia_int_reset = -i(vinj_int_reset)
let ti_int_reset = -ia_int_reset/(ia_int_reset+1)
let t_int_reset = (tv_int_reset*ti_int_reset-1)/(tv_int_reset+ti_int_reset+2)
let tdb_int_reset = db(t_int_reset)
let tph_int_reset = 180/pi*phase(t_int_reset)
meas ac fc_int_reset when tdb_int_reset=0 fall=last
meas ac ph_int_reset find tph_int_reset when tdb_int_reset=0 fall=last
let int_pm_reset = 180 + ph_int_reset

* figures
meas ac gdb_500k find tdb_ca_normal at=500k
let ca_loop_gain_500k = 10^(gdb_500k/20)
let ca_pm = min(vecmin(ca_pm_normal), vecmin(ca_pm_reset))
let int_pm = min(vecmin(int_pm_lossy), min(vecmin(int_pm_integrating), vecmin(int_pm_reset)))
echo "ca_pm_normal_deg = $&ca_pm_normal"
echo "ca_pm_reset_deg = $&ca_pm_reset"
echo "int_pm_lossy_deg = $&int_pm_lossy"
echo "int_pm_integrating_deg = $&int_pm_integrating"
echo "int_pm_reset_deg = $&int_pm_reset"
echo "ca_loop_gain_500k = $&ca_loop_gain_500k"
echo "ca_pm_deg = $&ca_pm"
echo "int_pm_deg = $&int_pm"
.endc
.end
