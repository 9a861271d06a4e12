* comparator bench
* ------------------------------------------------------------------
* comparator.sp    comparator trip point and decision time
* ------------------------------------------------------------------

* Tight tolerances, because at the default reltol the latch resolves the
* solver's own error rather than a 0.1 mV input.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.param shift = 0
.param start = 0
.param neighbours_mismatch = 0

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------
vdd     vdd         0  {vdd}
vhigh   high        0  {vdd}
vlow    low         0  0
ren     high        en       1k
rsettle low         settle   1k
rcal    low         cal      1k
rrst    low         int_rst  1k
vin     in_src      0  {vdd / 2 + shift}
rin     in_src      ina      1k
cvcm    vcm         0  10p
cout    out         0  10p

* ------------------------------------------------------------------
* Bias, references and the integrator, held lossy
* ------------------------------------------------------------------
* OUT moves by -Rint/Rin times the step at ina. The neighbours take no
* mismatch draw unless neighbours_mismatch is set to 1 (--at), so that a
* mismatch sample holds the comparator's own offset. ring_pp_uv is the
* worst peak-to-peak of OUT late in the bisection runs, which shows any
* oscillation of the integrator in its lossy state.
xnext   vdd en settle ina vcm out cal int_rst         neighbours

.subckt neighbours vdd en settle ina vcm out cal int_rst
.param MC_MM_SWITCH={neighbours_mismatch}
xbias   vdd 0 en ib_ca ib_int                          sam_bias
* ib_ca load, the input device of the charge amplifier's op-amp
xcaib   ib_ca ib_ca 0 0  sky130_fd_pr__nfet_01v8  w=10 l=1 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xvcm    vdd 0 settle vcm vcm_ca                        sam_vcm
xinteg  vdd 0 ina vcm vcm out out ib_int cal int_rst en  sam_integ
.ends neighbours

* ------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------
* One strobe every 18 us, 1 us wide, as in each calibration trial
vstrobe strobe_src  0  pulse(0 {vdd} 1u 5n 5n 995n 18u)
rstrobe strobe_src  strobe   50
xcomp   vdd 0 out vcm strobe cmp                       sam_comp
.ic v(cmp)={start}

* wire-load estimates inside the comparator, simulated as a schematic
cw_latm   xcomp.latm   0  10f
cw_latp   xcomp.latp   0  10f
cw_clock  xcomp.clock  0  20f

.control
set num_threads=1
save out vcm cmp strobe vdd i(vdd)
let ring_pp = 0

* ------------------------------------------------------------------
* Source offset for a given OUT - VCM
* ------------------------------------------------------------------
op
let gap = v(out) - v(vcm)
set gap_zero = "$&gap"
alterparam shift = 1e-3
reset
op
let slope = (v(out) - v(vcm) - $gap_zero) / 1e-3
let centre = -$gap_zero / slope
set slope = "$&slope"
set centre = "$&centre"

* ------------------------------------------------------------------
* Trip point by bisection
* ------------------------------------------------------------------
* Two strobes per run and the second decides, so each decision carries the
* kickback memory of an earlier one. The figure is OUT - VCM as sampled
* just before the deciding strobe, not the value set at the source. The
* runs take a 20 ns step ceiling, because the decision takes its own fine
* steps. Against a 1 ns ceiling the trip point moved by less than 0.01 uV.
set low = -0.75e-3
set high = 0.75e-3
set gap_low = $low
set gap_high = $high
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  let source = $centre + $middle / $slope
  set source = "$&source"
  alterparam shift = $source
  reset
  tran 20n 19.5u
  meas tran late_pp pp v(out) from=17u to=18.9u
  if late_pp gt ring_pp
    let ring_pp = late_pp
  end
  let window = (time gt 18.9u) * (time lt 18.99u)
  let gap = mean((v(out) - v(vcm)) * window) / mean(window)
  set gap = "$&gap"
  let decision = v(cmp)[length(v(cmp)) - 1]
  let threshold = v(vdd)[0] / 2
  if decision gt threshold
    set high = $middle
    set gap_high = $gap
  else
    set low = $middle
    set gap_low = $gap
  end
end
let trip = ($gap_low + $gap_high) / 2
set trip = "$&trip"
let trip_offset_mv = $trip * 1e3
echo "trip_offset_mv = $&trip_offset_mv"
let ring_pp_uv = ring_pp * 1e6
echo "ring_pp_uv = $&ring_pp_uv"

* ------------------------------------------------------------------
* Decision time, kickback and supply charge
* ------------------------------------------------------------------
* A single strobe with 0.1 mV beyond the trip point, against the state held
* in the latch, so cmp must change.
let source = $centre + ($trip + 1e-4) / $slope
set source = "$&source"
alterparam shift = $source
alterparam start = 0
reset
tran 1n 3.2u
let threshold = v(vdd)[0] / 2
meas tran rise_strobe when v(strobe)=$&threshold rise=1
meas tran rise_cmp when v(cmp)=$&threshold rise=1
let decide_rise_ns = (rise_cmp - rise_strobe) * 1e9
* kickback on vcm, and its residue where the integrator leaves reset
meas tran vcm_quiet find v(vcm) at=0.95u
meas tran vcm_low min v(vcm) from=1u to=3u
meas tran vcm_high max v(vcm) from=1u to=3u
meas tran vcm_release find v(vcm) at=3u
* strobe charge, spread over the 18 us trial
meas tran supply_quiet find i(vdd) at=0.95u
meas tran supply_charge integ i(vdd) from=0.95u to=3.2u
let kick_down = (vcm_quiet - vcm_low) * 1e3
let kick_up = (vcm_high - vcm_quiet) * 1e3
let vcm_kick_mv = kick_down
if kick_up gt kick_down
  let vcm_kick_mv = kick_up
end
let vcm_release_uv = (vcm_release - vcm_quiet) * 1e6
let strobe_pc = -(supply_charge - supply_quiet * 2.25u) * 1e12
let comp_avg_ua = strobe_pc / 18
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "vcm_release_uv = $&vcm_release_uv"
echo "comp_avg_ua = $&comp_avg_ua"
set decide_rise = "$&decide_rise_ns"
let full = v(vdd)[0]
set full = "$&full"

let source = $centre + ($trip - 1e-4) / $slope
set source = "$&source"
alterparam shift = $source
alterparam start = $full
reset
tran 1n 1.5u
let threshold = v(vdd)[0] / 2
meas tran fall_strobe when v(strobe)=$&threshold rise=1
meas tran fall_cmp when v(cmp)=$&threshold fall=1
let decide_fall_ns = (fall_cmp - fall_strobe) * 1e9

let decide_100uv_ns = $decide_rise
if decide_fall_ns gt $decide_rise
  let decide_100uv_ns = decide_fall_ns
end
echo "decide_100uv_ns = $&decide_100uv_ns"
.endc

.end
