========================
samsync design notes
========================

1 Failures met during design
============================

Each entry gives what failed, its cause and the fix. All were found in schematic simulation.

1.1 Demodulator off at mid-rail when cold
-----------------------------------------
The first transmission gates used regular-threshold devices (6/0.15 and 12/0.15). At slow_cold the
on-resistance at mid-rail reached 25.9 kohm, because both devices sit near threshold at 0.81 V
with body effect. The gates now use LVT devices (8/0.35 and 16/0.35), and the worst on-resistance
is 1.29 kohm at slow_cold (demod bench).

1.2 Op-amp output stage with tied gates
---------------------------------------
A cascoded inverter with both gates tied to the first-stage output draws a quiescent current set
only by its trip point. It ranged from 1 uA at slow_cold to 147 uA at fast_hot, and the charge
amplifier's phase margin fell to 12 degrees at slow_cold. The two gates were split and a floating
class-AB pair with replica stacks now sets the output current at 20 times a 2.5 uA replica.

1.3 Replica headroom at 1.62 V and -40 C
----------------------------------------
Two LVT PMOS diodes in series left the replica stack no headroom at slow_cold, and the output
current collapsed. Wider floating devices and a 2.5 uA replica current restored it. The stack is
still short of headroom at slow_cold (bias node at 0.11 V), although the phase margin holds.

1.4 Floating ground inside the calibration pair
-----------------------------------------------
Wire-load capacitors in sam_calcap were returned to vss, which is not a port of that cell, so vss
became a floating internal node. The matrix went singular and the stability bench's operating
point latched the charge amplifier at a rail. Those capacitors were removed and the routing load
is counted in the blocks that drive cp and cn.

1.5 Integrator compensation zero below crossover
------------------------------------------------
With rc = 6 kohm and cc = 4.2 pF the Rc-Cc zero sat at 6 MHz, below the crossover, and the
integrator showed 43 degrees. rc = 1.2 kohm moves the zero above the crossover (83 degrees worst).

1.6 Open-loop operating point of the integrating state
------------------------------------------------------
With both Rint open there is no DC feedback, so the op-amp railed in the operating point and
showed a false crossing at 0.8 MHz. The stability bench places a DC-only inductor across Cint for
that state; it sets the operating point and is open at the frequencies of interest.

1.7 Double-counted clock edges at the logic
-------------------------------------------
The adc_bridge gave an unknown output between its two thresholds, and the logic counted 0 to X
and X to 1 as two rising edges, so the sequence ran at twice the rate with 3 ns reset pulses.
The bridge now has a single threshold at vdd/2.

1.8 Non-overlap gap of the excitation phases
--------------------------------------------
The delay inverters (L 0.5 um) also drove every phase tap, and the gap between phi and phib was
0.04 ns. Longer delay inverters (L 1.5 um) and a separate tap buffer give 2.1 ns at tt.

1.9 Figures computed after the control section
----------------------------------------------
.meas lines with param= were evaluated again after the control section and failed, so the
figures read as missing. Figures are computed with let and echo inside the control section.

1.10 Output latch loaded unequally
----------------------------------
The comparator's NAND latch loaded the StrongARM's two outputs unequally, depending on the state
it held, and shifted the trip point with the previous decision (a -0.1 mV input read high at
slow_cold and fast_hot). Equal inverters now buffer both outputs into a NOR latch.

1.11 Floating comparator tail in reset
--------------------------------------
With the tail node floating during reset it recharged slowly, and the input pair's gate charge
drifted for tens of microseconds. Through the soft vcm node this moved the next decision by about
0.08 mV. The tail is now precharged to vdd in reset.

1.12 Second stable state of the bias
------------------------------------
The start-up injector of the beta multiplier ran from the PMOS to the NMOS gate line. At slow_cold
with the op-amp loads it made a second stable state at 0.12 uA. The injector now pulls the PMOS
gate line to vss.

1.13 Op-amp offset far beyond the trim range
--------------------------------------------
The first op-amp had a 3/1 input pair and 2/0.5 loads, and its input offset had a sigma of 8 to
9 mV (opamp_offset bench, 300 samples at tt). The integrator's offset reaches OUT 2.25 times, so
mismatch runs of the channel drove the search to code 0 or 63. The input pair is now 24/5, the
loads 16/2, the B mirror 26/1.2 with B = 3.3 and the NMOS mirror 4/3, for a sigma of 1.7 mV. The
larger first stage lowered the mirror pole, so the compensation moved to cc = 0.9 pF, rc = 10 kohm
for the charge amplifier and cc = 6 pF, rc = 3 kohm for the integrator.

1.14 Mismatch hidden outside the kit's compatibility mode
---------------------------------------------------------
A mismatch sample of the channel bench (slow_cold, seed 2) rerun by hand without the kit's
ngspice settings (ngbehavior=hsa) ended at code 31 with a small offset, while the same deck under
signoff ended at code 63 with the search out of range. The hand run had hidden the op-amp offset
of 1.13. Decks taken from a signoff run folder are rerun only with that folder's .spiceinit.

1.15 Comparator kickback inside the integration window
------------------------------------------------------
With the strobe held for a whole cycle, its falling edge (the comparator's precharge) met the
release of the integrator reset. Each strobe edge kicks vcm by about 25 mV, and the kick at the
start of the integration decayed through the first microseconds of the next trial, where the
demodulator commutes vcm into the integrator. Every calibration ended about one LSB off: the
channel bench showed 0.40 % FS residual offset at tt on nominal devices. The strobe now lasts
only the half cycle before the next reset, and vcm has a 22 kohm divider with 19.6 pF of
decoupling, so both kicks decay while the integrator is held in reset. The residual at tt fell
to 0.001 % FS.

1.16 Sensor arms driven from the non-overlapping phases
-------------------------------------------------------
The sensor drivers took exp from one non-overlapping phase and exn from the other, so at every
edge one arm moved 1.5 ns (fast_hot) to 4.1 ns (slow_cold) before the other. About 17 pC entered
the summing node unbalanced, ca_out swung 0.29 V from its mean at x = 0, and the charge amplifier
clipped near full scale (1.04 % FS nonlinearity at slow_cold, linearity bench). Both arms now come
from one phase and its complement through four equal chains (NOR with cal, pre-driver, output
inverter, poly series resistor), and the exc bench gives 0.08 ns or less of skew at every corner.

1.17 Arm skew from the output stage's P and N strength
------------------------------------------------------
With matched phases and equal chains the arms were still 0.4 to 0.67 ns apart, with opposite signs
on the two edges. One arm's edge comes from the output PMOS while the other's comes from the NMOS,
and their strength ratio moves by about 35 % across the corners on a 5 ns edge. A strong output
inverter followed by a 99 ohm poly resistor now sets the edge, so the driver's own resistance
(15 to 29 ohm) is a small share of the RC.

1.18 Leakage of wide short drivers when hot
-------------------------------------------
Output devices of 200 um at L 0.15 um drew 116 uA at fast_hot in the exc bench, because such a
PMOS leaks 36 uA at 125 C. At L 0.18 um it leaks 0.24 uA, and the block draws 42 uA at fast_hot.

1.19 m on the kit's poly resistor
---------------------------------
In some decks m=4 on sky130_fd_pr__res_high_po_5p73 was ignored and gave 328 ohm in place of
82 ohm. The parallel units of the driver resistors are separate instances.

1.20 Charge-amplifier slew capped by the output cascodes
--------------------------------------------------------
The cascodes of the op-amp's output stage had fixed gate bias, so the pull-down could pass only
about 150 uA at slow_cold whatever its gate drive. In the channel at slow_cold ca_out fell at about
15 V/us with the op-amp's inner nodes at the rail, against the plan's 40 V/us. Wider cascodes on a
higher gate still left 25 to 29 V/us and cost 8 to 10 degrees of margin, so the cascodes were
removed and the class-AB drivers drive the output directly.

1.21 Output current spread by narrow replicas
---------------------------------------------
The class-AB replicas were narrower than the output fingers and were fed from ib rather than from
the floating branch, so the quiescent output current spread from 13.5 uA (slow_cold) to 76 uA
(fast_hot), and at fast_hot the integrator loop peaked above 0 dB near 85 MHz. Every output and
floating device is now a whole number of its replica's finger, and the replica current is copied
from the B mirror, so it tracks the floating branch.

1.22 Replica headroom at 1.62 V and -40 C, again
------------------------------------------------
With two LVT diodes in each replica stack the feed devices kept only 0.10 to 0.15 V at slow_cold,
the bias lines followed vdd and ca_psrr fell to 16 dB. The floating PMOS and its replica now sit
in wells tied to their sources, which leaves the feed at least 0.17 V.

1.23 Gain at fast_hot without the cascodes
------------------------------------------
A 0.35 um LVT pull-up had only 0.2 V of gate drive at fast_hot, which put the B mirror in triode
and left 44 to 49 dB of open-loop gain. A 0.5 um pull-up and an 8/3 NMOS mirror give at least
64.9 dB over the integrator's output range.

1.24 More charge-amplifier current alone
----------------------------------------
Raising ib_ca to 15 to 20 uA with the first stage unchanged brought the input pair near triode at
slow_cold, and its Cgd and the tail ripple coupled vdd into the soft vcm_ca node (ca_psrr 16 to
22 dB). The loads and the B mirror were doubled in width, keeping B = 2.7, so the pair keeps
0.19 V across it.

1.25 Slew rate and phase margin of the charge amplifier
-------------------------------------------------------
With ib_ca at 19.9 uA the steepest fall of ca_out between 80 % and 20 % of a full-scale edge was
below 40 V/us at slow_cold. Lowering Cc to 1.0 pF barely moved it (43 V/us with ib_ca at 23 uA),
because the output stage, not the Miller current, sets the fall, and it cost margin where the
bias current is highest against the smallest Cc: at the crossing of ss transistors with low
resistors and capacitors (ss_rc_low_cold) the margin fell to 55.2 degrees. ib_ca is now 23 uA
(M13 of sam_bias 56/3) with Cc = 1.2 pF, which gives 41.7 V/us at slow_cold and 69 degrees, and
64.7 degrees at that crossing.

1.26 Phase margin lost to the drawn wiring
------------------------------------------
The first drawing of sam_ca gave 52.7 degrees at slow_cold after extraction, against 64 degrees
on the schematic. The Cf units had their bottom plates on ca_out, which put 121 fF of plate to
substrate on the op-amp output, and the first-stage nodes carried 40 to 75 fF of wiring each.
Turning the Cf units over (top plate on ca_out, bottom plate on sens) and drawing Cc at its
schematic value of 1.2 pF raised the margin to 57.8 degrees. The rest was the compensation zero:
with the wiring on the first stage, Rc of 10 kohm pulled the zero low enough to lift the
crossover from 13.6 to 16.8 MHz. Rc is now 8 kohm, and the extracted core gives 65.1 degrees at
slow_cold and 56.4 degrees at the ss crossing with low resistors and capacitors at -40 C
(stability bench on the extracted netlist).

1.27 Comparator offset from the latch and the pair
--------------------------------------------------
The first comparator's 160/3.6 pair alone gave a sigma of 0.21 mV, and its trip point was
-0.132 mV on nominal devices at slow_cold, with the pair's kickback still on the soft vcm node
at the next decision. Which of the two shares set the nominal figure was not separated. The pair
is now 240/4, and a self-timed hold latch precharges the pair as soon as the output latch holds
the decision, so the gate charge drawn at turn-on returns within about 100 ns. The bench now
drives the comparator from the real integrator and bias in place of a follower. The trip point
is 0.0049 mV at slow_cold and 0.0065 mV at fast_hot on nominal devices (comparator bench, three
corners).

1.28 Integrator offset scaled by area alone
-------------------------------------------
The integrator op-amp's offset sigma was 1.74 mV at slow_cold (opamp_offset bench, 100 samples).
Estimated from the kit's threshold mismatch and the gm ratios at the operating point, the loads
and the B mirrors carried 0.94 and 0.95 mV of it, the pair 0.70 mV and the NMOS sinks 0.52 mV.
Four times the area in every group at the same W/L gave 0.85 mV but only 39 degrees at fast_hot,
because the gate capacitance on the first-stage nodes pulled the mirror pole down while the
larger pair raised the crossover. A 96/5 pair lifted the tail and left M1 at the edge of triode
at the 0.89 V input common mode of x = +1 at slow_cold. The integrator's op-amp now has a 64/7.5
pair, 48/3.5 loads, 78/2.1 mirrors (B still 2.7), 16/6 sinks and Cc = 15 pF, set as instance
parameters of sam_opamp whose defaults are the sizes sam_ca is drawn with. The loads and mirrors
run at lower W/L, which lowers their gm against the pair's. The offset sigma is 0.89 mV, and the
integrator keeps 67.6 degrees at fast_hot with its crossover halved (2.6 to 3.8 MHz).

1.29 Output current of the class-AB stage with resized mirrors
--------------------------------------------------------------
With the mirrors resized and the replica copies M16 and M17 left at 13/3.2, the gate drive of
M16 rose and the output quiescent current went from 31.7 to 74 uA at slow_cold, which flattered
the phase margin of the early trials. M16 and M17 are now sized from the mirror parameters, and
the output current is 35 uA.

1.30 Device bypass in the channel runs
--------------------------------------
Device bypass (.option bypass=1) saved 20 % of the time of a 40 us channel run and 7 % of a whole
one, but on the same deck at slow_cold it ended the search at code 31 in place of 32 and moved
the residual offset from -0.13 to -0.57 % FS. It is not used.

1.31 Supply ripple against the integrator's bandwidth
-----------------------------------------------------
The op-amp resize of section 1.28 halved the integrator's crossover, and its loop gain at the
3.3 MHz supply ripple fell with it. The ripple bench's shift at slow_cold went from +0.045 % FS
(second phase) to -0.169 % FS (first phase), while tt and fast_hot stay at -0.050 and -0.036 % FS
(ripple bench, schematic integrator, extracted sam_ca). The row's limit is 0.2 % FS. The resize
was kept for the residual offset, and the shift at slow_cold is the figure to watch when the
integrator is drawn.

1.32 Cost of the whole CI run
-----------------------------
The plan gives the whole CI run 120 CPU-minutes. It took 155 CPU-minutes on the schematic, and
the extracted core and the new comparator raised it to 168 CPU-minutes.
In a 120 us channel run at slow_cold, 65 % of the time is device evaluation, and the timepoints
are set by the excitation edges. Against the schematic core, the extracted sam_ca adds 27 % (its
separate fingers, dummy devices and 534 coupling capacitors) and the comparator's hold logic 12 %.
Three attempts were recorded. A 50 ns step ceiling in place of 10 ns saved only 9 % at tt and was
not taken. Shorter windows (the channel bench from 330 to 281.5 us) and faults aimed at LVS and
short benches (the Cf fault went from a 471 s transfer run to a 1 s LVS) were kept. Device bypass
(section 1.30) changed the calibrated code and was not used. The 18
channel runs that the locked sample counts ask for take about half of the total, so the budget
stays open in signoff/pending. The model bench then added a 311.5 us channel run and three block
runs at each corner, and its fault, which must fail a model row, reruns the whole bench at the
three corners, so the run of commit 71ec5e8 took 228 CPU-minutes in 39.1 minutes of wall time.

1.33 Front-end levels after a charge-amplifier reset
----------------------------------------------------
The model bench reads the demodulated front-end level in five fixed states, each started with one
cycle of ca_rst. The first reading gave an effective Cf 10 % high at slow_cold. After the reset
the square wave at ca_out starts from the reset level, so its own mean sits A away from vcm_ca and
relaxes with Rf Cf. A drift d of that mean gives d T / 4 of false signal in every cycle, 5 % of A
here. The bench now removes the one-cycle moving mean before it demodulates, and the level read
in 2 us windows from 2 to 9 us after the reset then agrees within 0.02 %. The same drift is left
in every calibration trial, where A is a few millivolts at most.

1.34 Integrator gain with the demodulator at rest
-------------------------------------------------
The first model bench took the integrator's gain from an AC run with the clock held, so the
demodulator rested in one state. It read 1.2646 with dm low and 1.2724 with dm high at slow_cold,
while the running channel gave 1.256 (from its settled levels and the demodulated ca_out of the
same run), and the model's full scale was 0.6 % high at all three corners. The gain is now taken
from a step of the integrator's input with the demodulator running on the real clock, which gives
1.2589 at slow_cold, and the agreement at slow_cold went from 0.62 to 0.39 % FS. Two control-
language traps were met on the way: ngspice's let has no ternary operator and no sgn function, and
a $ROOT inside a d_cosim model string is not filled from the environment, so the model bench
inlines the project's own includes with the path written out.

1.35 Integrator offset in the model's trials
--------------------------------------------
The first model integrated the lossy output offset divided by G during a trial, which makes the
trial null equal the operating null at every corner. With both Rint open the integrator follows Vos
out of reset and then ramps by Vos T / (Rin Cint), so the trial null carries Vos (1 + T / (Rin
Cint)) and the operating null Vos (1 + G). The two agree only where T equals Rint Cint, which is
the integrator term of section 2. The model now takes Vos as the lossy offset over 1 + G and
integrates it in that way. The codes at the three corners did not change.

1.36 Model and transistors one code apart
-----------------------------------------
At slow_cold the calibration threshold lies 0.003 of a code from the null at code 33 in the
model's front-end figures, so the integrator's 0.12 mV offset decides the last trial. The model
keeps code 33 and the transistors code 32, and this step is 0.28 of the 0.39 % FS that the
agreement row reads there. At tt the codes are 31 and 32 for the same reason, with an agreement of
0.11 % FS. The step is a property of the comparison at a threshold and is left in the row.

1.37 A circuit fault that moves the model
-----------------------------------------
The model takes its slew term from the front end's compression between x = 0.5 and 1, so a fault
aimed at the model's sweep must starve the charge amplifier. The front-end block run at slow_cold
was tried with ib_ca at a quarter (0.3 % FS of model nonlinearity expected from the fitted term),
at a tenth (0.5 % FS), and with the VCM divider off by a digit (0.2 % FS). The mirror drawn at one
2 um finger in place of eight of 7 um (a twenty-eighth of the current) gave 4.3 % FS at slow_cold
and 3.7 % FS at tt in the model bench, while the model still agreed with the transistors within
0.35 % FS, and was kept as the fault.

1.38 The logic's benches under a planted fault
----------------------------------------------
The Icarus bench ended with $fatal when a check failed, and signoff read vvp's FATAL line as a
crash, so a planted logic fault left both logic rows unmeasured in place of failing one. The
benches now print their figures and end normally, `make logic` fails only when a bench cannot be
built or run or prints no figure, and `make logic-check` fails on any failed check for CI's own
test. In the Verilator bench a point exactly on a decision threshold leaves a residual of exactly
half a unit, which rounding put 1e-15 fF over the limit with a unit of 7.9 fF. The residual check
carries an allowance of one part in 1e9.

1.39 Integrator oscillation under mismatch
------------------------------------------
An oscillation of the integrator near 31 MHz was seen while the comparator was sized, in some
mismatch draws of the comparator bench's lossy state at slow_cold. Since then that bench's
neighbours (sam_bias, sam_vcm and sam_integ) have drawn no mismatch. The oscillation was not
reproduced. The table lists what was searched, all at slow_cold with sam_integ from its schematic.
The ringing figure of the comparator bench (ring_pp_uv) is the largest peak-to-peak of OUT between
17 and 18.9 us in any of its ten bisection runs, which keep the bench's own tolerances and operating
points.

.. list-table::
   :header-rows: 1

   * - Search
     - Tree
     - Samples
     - Result
   * - comparator bench, mismatch in every cell (`make comparator-ringing`, run comparator_ringing40)
     - this tree
     - samples 1 to 40
     - ring_pp_uv 0.29 to 0.48 uV
   * - the same sequence, second draw (--seed 2, run search20_seed2)
     - this tree
     - samples 20001 to 20020
     - ring_pp_uv 0.29 to 0.72 uV
   * - the same sequence (run search40_ecf945a)
     - commit ecf945a, where the bench first drove the comparator from the integrator (op-amp at the
       default sizes, Cc 7 pF)
     - samples 1 to 40
     - ring_pp_uv 0.29 to 0.55 uV
   * - opamp_ringing bench, five op-amp states (run ring_mc40_slow_cold)
     - this tree
     - samples 1 to 40
     - no undamped state, worst decay -57.8 dB (integrator, lossy)
   * - opamp_ringing bench (run ring_mc40_ecf945a)
     - commit ecf945a
     - samples 1 to 40
     - no undamped state, worst decay -61.6 dB

The runs search20_seed2 and search40_ecf945a used a copy of the comparator deck with the same two
changes that the committed deck now holds (the ringing figure and mismatch in the neighbours). On
this tree that copy gave the same figures as comparator_ringing40 for every seed (run search40).

The stability bench opens each loop at its op-amp's output port, so the class-AB control stays
closed: the floating pair M21 and M22 between x and y, with its gates on the replica stacks (M23,
M24 and M15 on vbp2, M25 and M26 on vbn2, fed by M16 and M17). A right-half-plane pole inside that
loop would not show as a low margin. ngspice's pole-zero analysis could not settle the question. For
the integrator in its lossy state with its bias and vcm (nominal devices, slow_cold) it returned 420
poles, 338 of them with a positive real part up to 1.5e7 rad/s, while a 2 ms transient of the same
circuit moved OUT by -1.255 mV after a 1 mV input step and held it within 6 pV peak-to-peak over the
last millisecond. The same analysis finds the single pole of a kit resistor and MIM capacitor alone,
so it fails on the size of the circuit, and the loops were checked in time instead (runs
scratch/pz_run and scratch/long_integ, schematic).

The opamp_ringing bench holds samsync_analog static at code 32 and x = 0, as the stability bench
does, and steps it through both cells in reset, the integrating state (both Rint open, charge
amplifier in operation) and the lossy state. In each state it kicks both op-amps with 36 fC into
their outputs and a 10 mV supply step, which reaches the bias lines of the class-AB control. The
decay figure is the largest departure from a quadratic fit 1.0 to 1.5 us after the kick against the
same 0 to 0.5 us after it, and a state is counted as undamped above -20 dB. Every state of both
op-amps decays by at least 57.8 dB, to 1.5 uV or less, in the 40 samples above. With the
integrator's Cc lowered from 15 to 1.5 pF in a scratch copy, the bench counts three undamped states
at slow_cold (run ring_fault_cc), the integrator oscillating at 6 MHz with 0.8 V peak-to-peak. That
fault is a main-loop one, because no fault of the local loop was found to plant. Every opamp_ringing
run simulates sam_ca from its extracted layout and the other cells from their schematics.

No device was changed. The row opamp_ringing (none of the five states undamped, five samples at each
corner) now runs the bench in CI. Its worst decay is -62.8 dB at tt, -58.7 dB at slow_cold and -63.6
dB at fast_hot (run opamp_ringing_3c), at about 20 CPU-s a sample. Five samples at each of the six
corner crossings of the design records gave no undamped state either, with a worst decay of -60.0 dB
at ss_rc_low_cold (run opamp_ringing_crossings). The comparator bench still draws no mismatch in its
neighbours unless neighbours_mismatch is set to 1, because its record defines the trip point of the
comparator's own devices. On nominal devices its trip point is unchanged: 0.0055, 0.0049 and 0.0065
mV at tt, slow_cold and fast_hot (run comparator_trip_3c).

1.40 Cascoded second stage trial
--------------------------------
The specification names a cascoded inverter second stage, and the first release drives the output
from the class-AB devices M11 and M14 directly (section 1.20). A cascode was tried in series with
each output device, between it and out (PMOS M12 and NMOS M13), in both instances, on the
schematic. The class-AB control of the first release was kept. Each cascode gate came from a
stack of a one-finger replica of its cascode over a device that sets the output device's drain,
fed by a copy of the replica current (vcn from two copies of M16 and M17, vcp from a copy of
M26), so the bias follows the op-amp's own current. Cc and Rc were unchanged (1.2 pF and 8 kohm
in sam_ca, 15 pF and 2 kohm in sam_integ). A trial passed only if every output device, main and
cascode, kept vds - vdsat above 0.05 V at its instance's output extremes widened by 0.1 V at tt,
slow_cold, fast_hot and the two ss crossings at 1.62 V with low resistors and capacitors, if both
op-amps kept 60 degrees at slow_cold and ss_rc_low_cold, and if each kept 60 dB of open-loop gain
over its output range.

The extremes were measured on the first release in the linearity bench (schematic, x = -1 and +1).
ca_out is given as its lowest and highest value, and OUT as the mean over the last 20 us of each
level. They are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - ca_out (V)
     - OUT (V)
     - Integrator input common mode (V)
   * - tt
     - 0.461 to 1.327
     - 0.479 to 1.327
     - 0.802 to 0.998
   * - slow_cold
     - 0.430 to 1.165
     - 0.483 to 1.148
     - 0.733 to 0.888
   * - fast_hot
     - 0.468 to 1.504
     - 0.459 to 1.526
     - 0.867 to 1.112
   * - ss_rc_low_cold
     - 0.363 to 1.234
     - 0.370 to 1.252
     - 0.709 to 0.910
   * - ss_rc_low_hot
     - 0.370 to 1.231
     - 0.375 to 1.248
     - 0.709 to 0.909

The margins and the gain come from a static bench that was kept out of the project. It holds the
analog core at bench logic levels as the stability bench does, moves ca_out with a bench current
into sens through Rf, and moves OUT with a bench current into the integrator's summing node whose
common part reproduces the input common mode above. The open-loop gain is the ratio of each
op-amp's output to its input difference in an AC analysis at 1 Hz at each level. Phase margins are
from the stability bench. All figures are from the schematic.

Three attempts were made. The first used plain cascodes (M12 60/0.5, M13 20/0.5, 20 times their
replicas) with the bias devices of the stacks at L = 2 um. The cascodes cost 8 degrees of the
charge amplifier's margin, as in section 1.20, and the quiescent current fell from 45 to 37 uA at
slow_cold, because M11 and M14 now work at a lower drain voltage than their diode replicas. The
second lifted the cascode poles with short cascodes (M12 60/0.35, M13 20/0.25), restored the
current with M14 at 12 fingers of M26, and held the cascode gates with 1 pF to their rails. Turning
each cascode in turn into a closed switch (gate at the far rail) showed that the PMOS cascode cost
2.4 degrees and the NMOS one 1.1 degrees at ss_rc_low_cold, the gate decoupling gave 0.2 degrees,
and Rc of 5 or 12 kohm in place of 8 kohm lost about 6 degrees. The third put the output devices in
weak inversion at the same quiescent current (M11 90/0.5, M14 36/0.5, every replica and copy three
times wider, M12 180/0.35, M13 60/0.25) and scaled the stack devices with mirror_l, so that each
instance gets its own split. The lower density raised the output stage's gm and the margin with it.
The table below gives the figures of each attempt. Margins and gains are the worst of both
instances, and the margin of the first release's single devices is given for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - First release
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - charge amplifier margin, slow_cold / ss_rc_low_cold
     - 74.5 / 64.9 degrees
     - 66.0 / 56.8 degrees
     - 69.1 / 59.8 degrees
     - 66.9 / 63.7 degrees
   * - integrator margin, slow_cold / ss_rc_low_cold
     - 79.7 / 70.6 degrees
     - 72.8 / 63.8 degrees
     - 76.3 / 67.1 degrees
     - 78.2 / 69.9 degrees
   * - least vds - vdsat, slow_cold
     - +0.213 V
     - +0.031 V (M12, CA high end)
     - -0.016 V (M12, CA high end)
     - +0.093 V (M14, integrator low end)
   * - least vds - vdsat, ss_rc_low_cold
     - +0.139 V
     - -0.073 V (M12, CA high end)
     - -0.115 V (M12, CA high end)
     - -0.002 V (M13, CA low end)
   * - least vds - vdsat, tt
     - +0.133 V
     - -0.111 V (M12, CA high end)
     - -0.160 V (M12, CA high end)
     - +0.049 V (M12, CA high end)
   * - least vds - vdsat, fast_hot
     - -0.034 V (M11, CA high end)
     - -0.354 V (M12, CA high end)
     - -0.394 V (M12, CA high end)
     - -0.091 V (M13, CA low end)
   * - least vds - vdsat, ss_rc_low_hot
     - -0.034 V (M11, CA high end)
     - -0.328 V (M12, CA high end)
     - -0.357 V (M12, CA high end)
     - -0.188 V (M13, CA low end)
   * - quiescent current CA / integrator, slow_cold
     - 45 / 25 uA
     - 37 / 19 uA
     - 43 / 22 uA
     - 46 / 23 uA
   * - quiescent current CA / integrator, tt
     - 91 / 45 uA
     - 78 / 36 uA
     - 88 / 41 uA
     - 99 / 48 uA
   * - quiescent current CA / integrator, fast_hot
     - 165 / 83 uA
     - 147 / 68 uA
     - 164 / 76 uA
     - 203 / 102 uA
   * - quiescent current CA / integrator, ss_rc_low_cold
     - 51 / 37 uA
     - 44 / 30 uA
     - 50 / 34 uA
     - 69 / 36 uA
   * - quiescent current CA / integrator, ss_rc_low_hot
     - 105 / 74 uA
     - 96 / 65 uA
     - 109 / 73 uA
     - 158 / 87 uA
   * - least open-loop gain over the output range, slow_cold
     - 74.1 dB
     - 77.5 dB
     - 76.8 dB
     - 75.6 dB

The first attempt failed the margin at ss_rc_low_cold, and the first two failed the saturation rule
at every corner. The third met the margin and the saturation rule at slow_cold with 0.093 V in
hand, and failed the rule at every other corner.

The cause is the quiescent current, which follows the beta-multiplier bias. From slow_cold to
fast_hot it rises 3.7 times in the first release (45 to 165 uA), because the bias keeps gm constant
as the mobility falls, so the saturation voltage of a fixed device rises with the temperature. At
ss_rc_low_hot the charge amplifier's widened high end (1.331 V) leaves 0.289 V at 1.62 V for the
two PMOS devices, and its low end (0.270 V) leaves 0.270 V for the two NMOS devices. The first
release's pull-up alone needs 0.320 V there and already misses the rule by 0.034 V. A cascoded pair
with 0.05 V in hand each needs a vdsat of at most 0.095 V per device. Full saturation in weak
inversion takes about 4 kT/q a device, 0.137 V at 125 C, so two devices need 0.274 V before any
margin. The model's vdsat approaches 2 kT/q (0.069 V) only in deep weak inversion, at about 0.1 uA
per square, which is a W/L of about 1000 for each device at 100 uA and puts several picofarads on y
and x against a Cc of 1.2 pF (an estimate from M12 in the third attempt, whose vdsat was 0.108 V at
0.3 uA per square). At fast_hot (1.98 V) the high end of 1.604 V leaves 0.376 V against the first
release's pull-up at 0.406 V. This record first said that reducing the integrator's swing would
not help, because the charge amplifier's swing is set by the signal and it fails at the same
corners. That reasoning is wrong. The signal sets the charge, and Cf sets the charge amplifier's
swing (A = VDD dC / (2 Cf)), so a larger Cf halves it, while Rin sets OUT's. Neither reduction was
run in the trial. The samsync architecture, section 7.6, now takes Cf to 20 pF and the full scale
to at most 0.78 of today's, after the residual offset has gained the margin that the lower full
scale spends (section 2).

The first release's stage stays, and the cascoded second stage stands in signoff/pending as an
unbuilt part of the specification. Two findings of the static bench concern the first release
itself. The charge amplifier's open-loop gain at its high extreme is 58.7 dB at fast_hot and 57.7
dB at ss_rc_low_hot, and the integrator's is 57.8 dB at its high extreme at ss_rc_low_cold, where
the input common mode of 0.91 V brings the input pair to the edge of triode (section 1.28). The
linearity bench's chord gain between x = -1 and +1 stays at 74.5 dB or more at every corner.

1.41 Full scale from the calibration trials
-------------------------------------------
The channel bench's x = 1 window was to be dropped by taking the full scale from the first two
calibration trials (code steps of known charge) and Rint Cint. In the tt channel run the residues
before the six strobes give 1.0025 mV a code between codes 32 and 48 but 0.972 to 0.976 mV a code
over the later, smaller steps, so the slope alone is uncertain by 3 %. The charge of a code is not
known either: the model bench measures an effective unit of 9.31 fF at tt against the 8 fF drawn,
because the unit's edge capacitance and its plate wiring add to it. With that unit the trials give a
full scale of 433 mV against the 410.2 mV of the x = 1 step (5.6 % high), and with the drawn unit
504 mV. Neither is within 1 % of the direct figure, so the x = 1 step stays and its window was
shortened instead (section 1.42).

1.42 Settling windows after calibration
---------------------------------------
Each level after calibration is the asymptote of a first-order tail fitted to the cycle means of
its window, so a window needs far less than the 7 tau of a plain mean. The channel bench kept x = 0
until 216.5 us and x = 1 until 281.5 us. Fitting the same tt, slow_cold and fast_hot runs to windows
ending at 191.5 us for x = 0 and 30 us after the x = 1 step moved the offset by -0.0001, -0.0050 and
+0.0008 % FS and the full scale by +0.001, +0.013 and 0.000 %. At slow_cold the tail after
calibration starts at -5.4 mV and is not purely first order (fitted tau 17.8 to 18.2 us against
19.36 us at x = 1), so an x = 0 window ending at 181.5 us moved the offset by -0.009 % FS and the
longer one was kept. The channel deck now steps x at 191.5 us and ends at 221.5 us, and its three
nominal runs agree with the long deck as the table shows (doc/records.rst, section 7). The model
bench's channel deck and the transfer deck take the same 30 us windows.

The model's record has one sample a half cycle, and each window used to end at the first sample of
the next step, which lent the last cycle mean part of that step. With 30 us windows this put the
model's level at x = 0.5 and tt 5 mV high (agreement 1.20 % FS). Every window now ends at its own
last sample, and the model reads 205.27 mV against the transistors' 205.73 mV, as before the cut.

The ripple bench was cut in the same way (windows of 44 us for both ripple phases) and moved its
shift at slow_cold from -0.169 to -0.102 % FS, which no truncation of the long run explains, so its
windows were left at 60 us. The front-end block run of the model bench was tried with a 10 ns step
ceiling in place of 2 ns. It moved the trim unit from 11.06 to 11.30 fF, the edge slew from 33.5 to
26.5 V/us and the model's code from 33 to 32 at slow_cold, and was not taken.

1.43 Solver tolerance of the channel bench
------------------------------------------
reltol = 2e-3 in place of the default 1e-3 cut a 221.5 us channel run from 328 to 223 CPU-s at tt
and from 289 to 236 CPU-s at slow_cold, with the code unchanged and the offset within 0.0007 % FS.
At fast_hot it ended the search at code 15 in place of 30, with -3.0 % FS of offset, because the
looser tolerance is taken by the comparator's decisions. It is not used.

1.44 Step ceiling and the last cuts
-----------------------------------
With the model bench split and the shorter channel windows of section 1.42, the CI run of commit
57754d6 still took 252 CPU-minutes, so four more cuts were made and measured.

The channel decks ran with a 10 ns step ceiling. With 50 ns the short channel deck took 226, 238
and 217 CPU-s at tt, slow_cold and fast_hot against 328, 289 and 279 CPU-s, and 40,713 in place of
55,739 time points at tt. The code stayed at 32, 32 and 30, the offset moved by 0.00002 % FS at
each corner and the full scale not at all (doc/records.rst, section 7). The edges of the excitation,
the clock and the logic set the steps, and the ceiling only held the steps between them short. The
channel, transfer, linearity and model-channel decks now take 50 ns. In the CI run of commit
3b57186 the ripple deck took it as well, and its shift moved from -0.179 to -0.159 % FS at
slow_cold and from -0.030 to -0.074 % FS at fast_hot against the run of commit 57754d6, far more
than any other figure, because its 1 ns ripple edges 303 ns apart are resolved differently. The
ripple deck keeps the 10 ns ceiling. A 20 ns ceiling, tried next on the ripple deck alone, gave
-0.164 % FS at slow_cold, -0.067 against -0.039 % FS at tt and -0.029 against -0.030 % FS at
fast_hot, so the shift has not converged with the ceiling, and a finer ceiling than 10 ns has not
been run; the item stands in signoff/pending. In the same run the linearity deck read 0.0250, 0.0810 and
0.0182 % FS at tt, slow_cold and fast_hot against 0.0250, 0.0814 and 0.0182 % FS with 10 ns and the
same windows, the transfer deck 0.0301 against 0.0300 % FS, and the model bench's transistor levels
at x = 0.5 moved by 0.001 mV or less.

The linearity deck takes 35 us windows (x steps from 181.5 us, end at 391.5 us in place of
606 us). Fitted to the same slow_cold run of the long deck, such windows moved the levels by at
most 0.017 % FS and the nonlinearity from 0.088 to 0.081 % FS, a little further below the 7 tau
figure of the long-window record (doc/records.rst, section 4). The ripple deck ends 30 us after
its x = 1 step, which only sets the full scale. The integrator block run of the model benches
steps at 40 us and ends at 82 us in place of 70 us and 150 us. At slow_cold it gave a gain of
1.2592 against 1.2590, Rint Cint 19.38 against 19.36 us and the same code and model
nonlinearity, in 48 s in place of 93 s. The front-end block run kept its 2 ns ceiling, because
5 ns moved the model's operating offset from -2.01 to +0.93 fF and its code from 33 to 32 at
slow_cold.

1.45 Mismatch draws after the schematic redraw
----------------------------------------------
The redrawn op-amp schematic netlists the same devices in another order. In the CI run of commit
57754d6 the residual offset of the 15 channel samples spans -0.124 to +0.189 % FS, where the same
seeds gave -0.037 to +0.321 % FS in the run of commit 71ec5e8, while the nominal figures moved
little (supply ripple shift at slow_cold -0.179 against -0.169 % FS). Mismatch is drawn device by
device from the run's seed, so with the devices in another order each sample draws another set of
offsets. That order is the only change to the cells between the two runs, and it is taken as the
cause; no run with the old order and new seeds was made to separate it further. The 30-seed record
of section 2 was made with the old order and has not been rerun.

1.46 Integrator offset from the length of the loads and mirrors
----------------------------------------------------------------
The integrator op-amp's offset sigma was 0.83 mV at slow_cold (opamp_offset bench, 300 samples,
commit 5f1036e), against the 0.45 mV that the residual budget of section 2 now allows. From the
kit's threshold mismatch and the gm ratios at the operating point, the loads carried 0.48 mV of
it, the B mirrors 0.47 mV, the pair 0.35 mV and the sinks 0.22 mV. At a fixed W/L the share of a
load or a mirror falls as 1/L while its gate capacitance grows as L squared, and the replica
copies M16 and M17 repeat two thirds of the mirror's gate area on each first-stage node. Four
times the area at the same W/L left 25 degrees at fast_hot with Cc = 15 pF and Rc = 2 kohm. The
old widths at twice the length cut the capacitance, but n1 fell and M1 dropped 53 mV below
saturation at 0.93 V input common mode at slow_cold. A doubled pair alone cost 11 degrees through
its gate capacitance.

The loads are now 120/8.75 and the mirrors 195/5.25, both at their previous W/L, with a 90/10.5
pair and 24/9 sinks. Once the Rc zero lies below the crossover, Rc rather than Cc sets the
crossover, so Cc = 45 pF and Rc = 7 kohm buy back the phase of the slower mirror pole. 40 pF with
5.5 kohm gave 65.2 degrees at fast_hot, and 45 pF with 7 kohm was kept for its 2 dB more loop
gain at 3.3 MHz, where the supply ripple enters. The offset sigma is 0.416 mV (300 samples at
slow_cold, commit c58a9c4), of which the pair, loads, mirrors and sinks give an estimated 0.25,
0.19, 0.19 and 0.16 mV. The stability bench gives 67.6, 81.1 and 61.3 degrees at tt, slow_cold
and fast_hot, and 78.1 and 69.5 degrees at ss_rc_low_cold and ss_rc_low_hot. The crossover in
operation falls from 2.6 to 3.8 MHz to 1.5 to 2.2 MHz, and the loop gain at 3.3 MHz by 3 to 4 dB.
The op-amp bench gives at least 74.2 dB over the output range (fast_hot) and a follower slew rate
of 0.61 V/us at slow_cold. The tail keeps 61 mV at 0.69 V input common mode, the output stage's
quiescent current stays at 35 uA, and the calibrated channel keeps code 32 at slow_cold.
In the CI run of commit 1ff2554 the linearity bench's gain of the integrator between x = -1 and
+1, read from the mean differential input over 20 us windows, is 55.9 dB at tt and 51.8 dB at
slow_cold, against 78.2 and 74.6 dB before the resize, and the seven-point nonlinearity at
slow_cold rose from 0.081 to 0.104 % FS. That mean holds what the 500 kHz drive leaves at the
inputs with the lower crossover as well as the DC error; no run has yet split them.

1.47 Comparator offset halved by pair area
------------------------------------------
The comparator's trip point had a sigma of 0.141 mV at slow_cold with seeds 1 to 200 on commit
5f1036e, where the record of doc/records.rst, section 3, made on older mismatch draws, gave
0.163 mV. The kit draws threshold mismatch alone (3.356 mV um for the NMOS), which puts 0.153 mV
on the 240/4 pair. Splitting each sample's trip point between two pair sizes on the same seeds
gave 0.143 mV for the pair and 0.028 mV for the latch and the rest. The pair is now 480/8, four
times the area at the same W/L, so its inversion level is unchanged. C1 and C2 grew from 10 to
40 pF, because the channel charge drawn at the strobe divides the gate swing between them and the
gate capacitance.

R1 and R2 stay at 40 kohm. At 10 and 20 kohm the kick on VCM rose to 10.1 and 5.8 mV at
slow_cold, and the nominal trip point to 0.027 and 0.008 mV. The input time constant is now
2.1 us against 0.53 us, so the gates trail the integrator's rising output during a trial, and
the offset seen at OUT is estimated at 1.15 times the bench figure, against 1.03 before (a small
AC deck at slow_cold, not a channel run). The table gives the comparator bench on nominal
devices and under mismatch, schematic, commit 14c0906 for the new cell and 5f1036e for the old.

.. list-table::
   :header-rows: 1

   * - Figure, slow_cold unless named
     - 240/4, 10 pF
     - 480/8, 40 pF
   * - trip point sigma, 200 samples
     - 0.141 mV
     - 0.073 mV (mean +0.005, -0.181 to +0.252 mV)
   * - trip point, nominal, tt, slow_cold, fast_hot
     - 0.0055, 0.0049, 0.0065 mV
     - 0.0022, 0.0017, 0.0023 mV
   * - decision time for 0.1 mV
     - 46.6 ns
     - 89.4 ns (128.9 ns at ss_rc_low_hot)
   * - kick on VCM, left at the integrator's release
     - 2.08 mV, 163 uV
     - 3.17 mV, 251 uV
   * - average supply current
     - 0.19 uA
     - 0.43 uA
   * - channel on nominal devices: code, offset, calibration time
     - 32, -0.081 % FS, 128 us
     - 32, -0.080 % FS, 128 us

The trip point on nominal devices is the same at 5 ns and 0.5 ns step ceilings within 0.000001 mV.
The cell gains about 36,000 um2 of MIM and gate area, which an offset-cancelled preamplifier
would save at the price of a control signal from the logic and matched switch injection.

1.48 Supply ripple shift read before it had settled
---------------------------------------------------
The ripple row read -0.179 % FS at slow_cold, but that figure was not a settled shift. The output
answers each 1 ns ripple edge with a bump of about 6.5 mV that peaks 25 ns after the edge and
decays in about 100 ns, and the shift is a small asymmetry of these bumps, so it depends on how
the time steps resolve them. With a 10 ns ceiling the new deck reads -0.089 % FS, and with 2 ns
-0.061 % FS (cells of the fourth landing). Breakpoints for 15 ns after each edge and a tenfold
tighter reltol at 10 ns did not close the gap. The old post added its own error. It fitted a tail
to 2 us cycle means in each window, while the ripple and the clock repeat only every 10 us, and
its x = 0 reference was still settling from calibration (-0.48 mV at 211 us against -0.23 mV
settled).

The bench now takes the ripple from pulse sources with a breakpoint at every edge, runs at a
2 ns step ceiling with trtol = 1, and reads levels over whole 10 us periods from a reference held
for 7 Rint Cint after calibration. On the cells of this tree the shift at slow_cold is -0.0648 %
FS at 2 ns and -0.0651 % FS at 1 ns, and plain means over long windows agree (doc/records.rst,
section 8). The deck runs to 480.5 us, against 361.5 us before, and takes about 1.4 times the CPU
time.

Runs with one block on a quiet supply name the paths at slow_cold. The integrator's supply gives
-0.039 % FS in both phases, so it does not depend on where the edges fall against the clock. The
excitation block, which also makes the demodulator and trim phases, gives -0.036 and +0.026 % FS,
depending on the phase. sam_vcm gives 0.005 % FS or less, and the rest about 0.015 % FS. The
integrator path rises with the integrator's noise gain 1 + Rint/Rin. The planned lower full scale
raises that gain 1.31 times in volts at OUT while the full scale falls to 0.78 of today's, which
would take the path to about -0.066 % FS and the row to about -0.092 % FS, inside the 0.2 % FS
limit without a cut at the source. The other paths keep their ratio to the signal to first order.

2 Residual offset after calibration
===================================

The search nulls the integrated residue of each trial against the comparator's trip point, with
both Rint open, while the channel operates with the lossy integrator. In operation OUT - VCM is
d Rint / Rin + Vos (1 + Rint / Rin), where d is the charge amplifier's DC offset at the
demodulator output and Vos the integrator op-amp's offset. In calibration d and Vos integrate
over the trial T, and the null sets d T / (Rin Cint) + Vos (1 + T / (Rin Cint)) to zero, so the
residual at the null is Vos (1 - Rint Cint / T). A comparator offset Vcmp moves the null by
Vcmp Rint Cint / T at OUT, and the code lies within half a code of the null.

The budget below is at slow_cold, the worst corner: full scale 329.4 mV at OUT, one code
0.275 % FS, Rint Cint / T = 1.217. The terms fixed in volts at OUT are converted with that full
scale. The bound is half a code plus the root-sum-square of the 3 sigma random terms.

.. list-table::
   :header-rows: 1

   * - Term
     - Origin
     - Figure
     - % FS
   * - quantisation, half a code (a bound)
     - one code is 0.275 % FS at slow_cold
     - 8 fF unit
     - 0.1375
   * - comparator offset, 3 sigma
     - Vcmp Rint Cint / T, with the gates trailing OUT by a factor 1.15 (section 1.47)
     - sigma 0.0726 mV (make comparator-mismatch, 200 samples, commit 14c0906)
     - 0.0925
   * - integrator null term, 3 sigma
     - Vos (1 - Rint Cint / T)
     - sigma 0.416 mV (opamp_offset, 300 samples, commit c58a9c4)
     - 0.0822
   * - calibration pair mismatch, 3 sigma
     - the plan's figure (architecture, section 4), fixed in charge
     - 0.94 fF sigma
     - 0.07
   * - injection and drive differences between modes
     - the plan's figure (architecture, section 4)
     - n/a
     - 0.03
   * - bound: half a code plus the root-sum-square
     - 
     - 
     - 0.283 (limit 0.4, target 0.30)

At 0.78 of today's full scale, with Rint Cint kept, the two terms fixed in volts rise to 0.1186
and 0.1054 % FS, the terms fixed in charge stay, and the bound is 0.314 % FS against the 0.33 that
the smaller full scale allows.

The 30-seed record on these cells (doc/records.rst, section 5) gives a mean of -0.0275 % FS, a
sigma of 0.114 % FS and a worst seed of -0.323 % FS, so 3 sigma is 0.343 % FS beside the 0.283 %
FS bound, and every seed lies within the specification's +-0.4 % FS. The budget's terms predict a
1 sigma spread of 0.093 % FS (quantisation uniform over a code, 0.079 % FS, with the random terms
at 1 sigma), so 0.066 % FS of the record's spread is not in them. `make residual-shares` finds
where it is. With the mismatch of the integrator's op-amp switched off and every other device
drawn as before, ten seeds give a sigma of 0.0153 % FS, every seed keeps code 32, and the offset
before trim spreads by 0.037 % FS against 0.308 % FS with it; with the whole integrator cell
exact the figures are 0.0147 and 0.038 % FS. The comparator, the calibration pair, the
switches and the other cells therefore move the residual by about 0.015 % FS, and the op-amp
carries the rest: it spreads the offset before trim over 1.1 codes, which brings the
quantisation in full and adds its null term.

The worst seed, sample 9, is a search decision rather than a share of the budget. Its last
trial, at code 31, left OUT 0.324 mV below VCM at the strobe, and the comparator cleared the bit,
so the code ended at 30 with -0.323 % FS, where code 31 would have left about -0.05 % FS. Sample
8 kept its bit at 0.308 mV below. In each trial OUT starts about 0.4 mV above VCM after the
reset and falls with the residue, in 2 us cycles whose second half falls by 0.1 to 0.16 mV, and
the strobe comes at the end of such a half. The comparator's gates trail OUT through the 2.1 us
input networks, so they sat nearer VCM than OUT did: a first-order lag of 1.6 to 2.1 us applied
to the saved OUT puts them 0.17 to 0.20 mV below VCM in sample 9 and 0.19 to 0.21 mV in sample 8.
Sample 9's comparator offset must have exceeded that, 2.4 sigma or more of the comparator
record. The same sample at reltol 1e-4, tenfold tighter than the bench's, takes
the same decision at the same residue (0.3231 mV), so it is not an artefact of the step control.
The budget takes the gates' lag as a factor 1.15 on the comparator term; this sample suggests
that the gates see a smaller share of the last residue than that, and no bench yet prints what the
gates see in a trial (signoff/pending, comparator_gate_lag).

Earlier records support the same decomposition. Before the first resize of the integrator's
op-amp (section 1.28), the 30-seed sigma was 0.154 % FS against 0.149 % FS from the random terms,
and the residual fell with the offset before trim at a slope of -0.083, where the null term alone
predicts -0.085, because an op-amp offset reaches the calibration 2.46 times and operation -0.21
times. After that resize the record gave 0.136 % FS against 0.114 % FS predicted, with the
comparator at 0.163 mV and the integrator op-amp at 0.89 mV. With the resize of sections 1.46 and
1.47 the bound fell from 0.40 to 0.283 % FS and the record's 3 sigma from 0.41 to 0.343 % FS.
The stretch row (+-0.2 % FS) stays missed: it needs a finer trim step or a trim of the null term,
and the search decision of sample 9.
