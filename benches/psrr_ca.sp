* ------------------------------------------------------------------
* psrr_ca.sp    drawn charge amplifier alone: supply rejection
* ------------------------------------------------------------------
* Only sam_ca is drawn, so its neighbours are bench parts here. ib is a
* bench current at each corner equal to sam_bias's output (startup bench:
* 15.91 uA at slow_cold, 22.56 uA at tt, 34.08 uA at fast_hot, told apart by
* their supplies). vcm_ca comes from the rippling VDD through sam_vcm's
* divider and filter values, so the reference's ripple path stays in.
* The sensor and cal-pair drive levels are quiet, as in the channel's
* psrr bench.

.param supply_ac = 1
.param probe_v   = 0
.param probe_i   = 0
.param ib_corner = {vdd < 1.7 ? 15.91u : vdd < 1.9 ? 22.56u : 34.08u}

vdd      vdd       0  dc {vdd} ac {supply_ac}
vhi      drive_hi  0  {vdd}
vcmq     vcm_quiet 0  {vdd / 2}

* ------------------------------------------------------------------
* One charge amplifier with bench neighbours
* ------------------------------------------------------------------
.subckt psrr_ca_case vdd drive_hi vcm_quiet phi_level phib_level code_level ca_out amp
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
iib     vdd ib  {ib_corner}
xca     vdd 0 sens ca_out amp vcm_ca ib phi phib half
+       trim5 trim4 trim3 trim2 trim1 trim0 rst en   sam_ca

* vcm_ca: sam_vcm's divider, decoupling, four-segment filter and MOS capacitor
xrtop   vcm vdd 0 sky130_fd_pr__res_high_po_0p35 L=44
xrbot   0 vcm 0 sky130_fd_pr__res_high_po_0p35 L=44
xcd1    vcm 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
xcd2    vcm 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
xrf1    f1 vcm 0 sky130_fd_pr__res_high_po_0p35 L=1000
xrf2    f2 f1 0 sky130_fd_pr__res_high_po_0p35 L=1000
xrf3    f3 f2 0 sky130_fd_pr__res_high_po_0p35 L=1000
xrf4    vcm_ca f3 0 sky130_fd_pr__res_high_po_0p35 L=1000
xmcap   0 vcm_ca 0 0 sky130_fd_pr__nfet_01v8_lvt L=20 W=128 nf=8
+       ad=18.56 as=23.2 pd=130.32 ps=162.9 nrd=0.00227 nrs=0.00227

* summing node: sensor arms at x = 0 behind 50 ohm, node parasitic, cal pair
csp     sens sp 10p
csn     sens sn 10p
rsp     sp drive_hi 50
rsn     sn 0 50
cpar    sens 0 5p
ccp     sens cp 10p
ccn     sens cn 10p
rcp     cp 0 50
rcn     cn 0 50

* demodulator on-resistance into both integrator input resistors
rdma    ca_out dma 1.3k
rdmb    ca_out dmb 1.3k
xrina   dma vcm_quiet 0 sky130_fd_pr__res_high_po_0p35 L=1273
xrinb   dmb vcm_quiet 0 sky130_fd_pr__res_high_po_0p35 L=1273
cdm     ca_out 0 0.3p
.ends psrr_ca_case

* code 63 with phi high, and code 0 with phi low
xhi     vdd drive_hi vcm_quiet vdd 0 vdd out_hi amp_hi   psrr_ca_case
xlo     vdd drive_hi vcm_quiet 0 vdd 0 out_lo out_lo     psrr_ca_case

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

* supply gain curves for the datasheet
let db_code63 = db(v(out_hi))
let db_code0 = db(v(out_lo))
wrdata psrr_ca.dat db_code63 db_code0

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
