* ------------------------------------------------------------------
* samsync.spice    channel top, analog core and calibration logic
* ------------------------------------------------------------------
* Each op-amp's output leaves its cell on a port of its own (amp_out).
* samsync joins it to the feedback node, and the stability bench opens
* the loop there with its probe.
* The logic's d_cosim model, sam_ctrl_cosim, is defined by each deck,
* because the compiled logic lies under the project root.

.model sam_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model sam_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2n t_fall=2n

* ------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------
.subckt samsync_analog vdd vss clk rst_n exp exn sens out vcm ca_out ca_amp int_amp
+ trim5 trim4 trim3 trim2 trim1 trim0 cal ca_rst int_rst strobe settle cmp clk_int

* bias and references
xbias   vdd vss rst_n ib_ca ib_int                        sam_bias
xvcm    vdd vss settle vcm vcm_ca                         sam_vcm

* excitation, sensor interface, charge amplifier
xexc    vdd vss clk cal exp exn cp cn phi phib half dm dmb clk_int  sam_exc
xcal    sens cp cn                                        sam_calcap
xca     vdd vss sens ca_out ca_amp vcm_ca ib_ca phi phib half
+       trim5 trim4 trim3 trim2 trim1 trim0 ca_rst rst_n  sam_ca

* demodulator, integrator, comparator
xdemod  ca_out vcm dm dmb ina inb vdd vss                 sam_demod
xinteg  vdd vss ina inb vcm out int_amp ib_int cal int_rst rst_n  sam_integ
xcomp   vdd vss out vcm strobe cmp                        sam_comp

* wire-load estimates of the top-level routes
cw_sens   sens   vss 30f
cw_caout  ca_out vss 25f
cw_vcm    vcm    vss 60f
cw_out    out    vss 25f
cw_ina    ina    vss 15f
cw_inb    inb    vss 15f

* Wire-load estimates inside the integrator's op-amp, which is simulated
* as a schematic. They reach its inner nets by instance path, so the cell
* holds kit devices only. The drawn charge amplifier brings its own wiring
* in its extraction.
cw_int_amp     int_amp        vss 5f
cw_int_x       xinteg.x1.x    vss 3f
cw_int_y       xinteg.x1.y    vss 3f
cw_int_n1      xinteg.x1.n1   vss 3f
cw_int_n2      xinteg.x1.n2   vss 3f

.ends samsync_analog

* ------------------------------------------------------------------
* Channel with its calibration logic
* ------------------------------------------------------------------
.subckt samsync vdd vss clk rst_n exp exn sens out vcm cal_done
xanalog vdd vss clk rst_n exp exn sens out vcm ca_out ca_out out
+       trim5 trim4 trim3 trim2 trim1 trim0 cal ca_rst int_rst strobe settle cmp clk_int
+       samsync_analog

aadc    [clk_int rst_n cmp] [d_clk d_rst_n d_cmp]         sam_adc
actrl   [d_clk d_rst_n d_cmp]
+       [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+        d_cal d_ca_rst d_int_rst d_strobe d_settle d_cal_done]  sam_ctrl_cosim
adac    [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+        d_cal d_ca_rst d_int_rst d_strobe d_settle d_cal_done]
+       [trim5 trim4 trim3 trim2 trim1 trim0
+        cal ca_rst int_rst strobe settle cal_done]       sam_dac
.ends samsync
