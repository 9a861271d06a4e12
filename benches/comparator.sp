* comparator bench
* ------------------------------------------------------------------
* comparator.sp    comparator trip point and decision time
* ------------------------------------------------------------------

* Tight tolerances, because at the default reltol the latch resolves the
* solver's own error rather than a 0.1 mV input.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.param vref  = 0.9
.param delta = 0

* ------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------
vdd     vdd      0  {vdd}
xbias   vdd 0 vdd ib_ca ib_int                  sam_bias
* A diode-connected LVT device stands in for the charge-amplifier op-amp's
* ib input, which this bench does not hold.
xload   ib_ca ib_ca 0 0  sky130_fd_pr__nfet_01v8_lvt  w=4 l=2
+       ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vsettle settle_src  0  0
rsettle settle_src  settle  1k
xvcm    vdd 0 settle vcm vcm_ca                 sam_vcm

* ------------------------------------------------------------------
* Integrator output
* ------------------------------------------------------------------
* The integrator op-amp as a follower with its own compensation drives OUT
* with 10 pF.
vsrc    src      0  pwl(0 {vref + delta} 1 {vref + delta})
rsrc    src      drive  1k
xfollow vdd 0 drive out out ib_int vdd          sam_opamp  cc=6p rc=3k
cout    out      0  10p

* ------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------
* One strobe every 18 us, 1 us wide, as in each calibration trial
vstrobe strobe_src  0  pulse(0 {vdd} 1u 5n 5n 995n 18u)
rstrobe strobe_src  strobe  50
xcomp   vdd 0 out vcm strobe cmp                sam_comp

.control
set num_threads=1
save cmp strobe vdd out vcm drive

* Quiet levels
op
let quiet = v(vcm)
let offset = v(out) - v(drive)
let centre = quiet - offset
set centre = "$&centre"
echo "vcm_v = $&quiet"
alterparam vref = $centre
reset

* Trip point by bisection
* Two strobes per run and the second decides, so each decision carries the
* kickback memory of an earlier one.
set low = -0.5e-3
set high = 0.5e-3
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam delta = $middle
  reset
  tran 1n 20.5u
  let decision = v(cmp)[length(v(cmp)) - 1]
  let threshold = v(vdd)[0] / 2
  if decision gt threshold
    set high = $middle
  else
    set low = $middle
  end
end
let trip = ($low + $high) / 2 * 1e3
echo "trip_offset_mv = $&trip"

* Decision time
* The input is -A at the first strobe, +A at the second and -A at the third.
let minus = $centre - 1e-3
let plus = $centre + 1e-3
alter @vsrc[pwl] = [ 0 $&minus 5u $&minus 5.01u $&plus 23u $&plus 23.01u $&minus ]
tran 1n 38.5u
let threshold = v(vdd)[0] / 2
meas tran strobe_rise_large when v(strobe)=$&threshold rise=2
meas tran cmp_rise_large when v(cmp)=$&threshold rise=1 td=18.5u
meas tran strobe_fall_large when v(strobe)=$&threshold rise=3
meas tran cmp_fall_large when v(cmp)=$&threshold fall=1 td=36.5u
let rising = (cmp_rise_large - strobe_rise_large) * 1e9
let falling = (cmp_fall_large - strobe_fall_large) * 1e9
let slower = rising
if falling gt rising
  let slower = falling
end
echo "decide_ns = $&slower"

let minus = $centre - 1e-4
let plus = $centre + 1e-4
alter @vsrc[pwl] = [ 0 $&minus 5u $&minus 5.01u $&plus 23u $&plus 23.01u $&minus ]
tran 1n 38.5u
let threshold = v(vdd)[0] / 2
meas tran strobe_rise_small when v(strobe)=$&threshold rise=2
meas tran cmp_rise_small when v(cmp)=$&threshold rise=1 td=18.5u
meas tran strobe_fall_small when v(strobe)=$&threshold rise=3
meas tran cmp_fall_small when v(cmp)=$&threshold fall=1 td=36.5u
let rising = (cmp_rise_small - strobe_rise_small) * 1e9
let falling = (cmp_fall_small - strobe_fall_small) * 1e9
let slower = rising
if falling gt rising
  let slower = falling
end
echo "decide_100uv_ns = $&slower"
.endc

.end
