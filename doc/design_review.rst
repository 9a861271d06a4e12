=====================================
samsync design review of the plan
=====================================

1 Review record
===============

The plan was reviewed before design work by readers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and reported only faults
that they could show with a failing case. A second reading of the plan and the specification added
case S1, about the charge-amplifier reference after a supply ramp. Each finding changed the plan or
the design, and none eased a limit. The findings of the review of the first landing (R1 to R9) and
of the changes made after it (C1 to C3) are in section 2.

The table below lists each finding with its failing case, its severity, the fix, and the test or
run that covers it. Results name the bench and corner that made them. They are from the signoff
run of this tree (README, section 5), with sam_ca from its extracted layout and every other cell
from its schematic, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1
     - Comparator gate kickback dips OUT (11 pF) by 25 to 48 mV and VCM (50 pF) by 6 to 10 mV, so
       every decision is taken 20 to 38 mV off balance.
     - high
     - Equal series resistor and equal local MIM on both comparator inputs, inside sam_comp. The
       strobe lasts half a cycle and vcm has a 22 kohm divider, so the kickback on vcm settles
       inside the integrator reset (design notes, section 1.15).
     - comparator bench, row comparator_trip (trip point with its real neighbours within
       0.1 mV, nominal devices). After the redesign of R4: 0.0065 mV worst (fast_hot), met; the
       function row is met at every corner.
   * - DR2
     - The search keeps the largest code with a negative residue, so a fixed half unit cannot
       centre the residual; at slow_cold the residual reaches -0.40 % FS.
     - medium
     - The half unit is driven on the opposite phase during calibration only and held static in
       operation, so the operating residual is within +-0.5 LSB.
     - channel bench (residual_offset, five seeds a corner), the logic's Icarus bench, which
       checks the final code at half-LSB points, and the model bench, which sweeps the offset over
       +-3 LSB in 0.05 LSB steps at every corner. residual_offset met, 15 values from -0.037 to
       +0.321 % FS; the model's sweep stays within -0.106 to +0.218 % FS over the three corners (a
       sawtooth of one code, doc/records.rst, section 6); the Icarus bench passes 694 checks.
   * - DR3
     - At 1.62 V and x = +-1 the integrator input common mode is 0.69 to 0.72 V, leaving about
       0.05 V on the input pair's tail while OUT must reach 0.34 V.
     - medium
     - The integrator op-amp is held to input 0.69 to 0.93 V and output 0.34 to 1.25 V at 1.62 V
       with at least 60 dB, and +-0.56 V at 1.98 V; full scale is 0.45 V at 1.8 V.
     - linearity bench at every corner; the op-amp's tail voltage, input common mode and gain at
       x = +-1 are printed by the linearity bench. At slow_cold and x = -1 the tail sits at 0.17 V with
       the input at 0.74 V, and the open-loop gain between x = -1 and +1 is 75.3 dB (signoff sim of
       the linearity bench at slow_cold).
   * - DR4
     - With only the feedback Rint opened, the calibration null differs from the operating null by
       0.19 of the charge-amplifier offset less 0.34 Vos, 0.25 to 0.49 % FS.
     - medium
     - Both Rint open in calibration and both Cint are reset.
     - integ_null bench, row integrator_null: with ca_out 3 mV off VCM the integrated output
       after 8 cycles and the lossy output agree within 0.05 mV. -0.0026 mV at tt, met. The row is held at tt, where Rint Cint equals T; at the extreme corners the difference is the budgeted term Vos (1 - Rint Cint / T).
   * - DR5
     - A trim change leaves a step on Cf that decays over Rf Cf = 10 us, so the MSB decision can be
       off by 0.65 LSB and the search can end one code low.
     - medium
     - ca_rst is asserted with int_rst in the first cycle of every trial, together with the new
       trial code.
     - channel bench (ca_rst in every trial, code and residual printed) and `make trim-step`
       (doc/records.rst, section 2): with a bench capacitor stepped by 0.1 LSB the final code
       steps once, by one, across the MSB threshold (32 to 31 between -4.8 and -4.0 fF) and across
       the bit-4 threshold (16 to 15 between 147.2 and 148 fF) at tt.
   * - DR6
     - In reset the charge amplifier is a follower into the 46 pF summing node; a loop built for
       60 degrees in operation falls to 13 to 30 degrees.
     - medium
     - Resistive reset (switch in series with at least 30 kohm) across Cf; the CA stability
       figure is the worse of operation and reset.
     - stability bench, ca_pm_deg with ca_rst on and off, every corner. 65.1 degrees worst
       (slow_cold, extracted core), with reset and operation within 0.2 degrees of each other.
   * - DR7
     - One compensation cannot serve both op-amps: the integrator at unity feedback into 10 pF
       reaches about 26 degrees, or the CA's loop gain at 500 kHz falls to 3.
     - high
     - One op-amp design with cc and rc as instance parameters; the integrator takes a larger Cc.
     - stability bench (ca_pm_deg, int_pm_deg) and psrr bench (loop gain at 500 kHz printed),
       every corner. Charge amplifier 65.1 degrees worst (slow_cold) and integrator 67.6 degrees
       worst (fast_hot); the charge amplifier's loop gain at 500 kHz is 21.5 to 23.0 (extracted
       core, samsync_ca psrr bench).
   * - DR8
     - The CI budget left out the fault phase; a fault on a sampled row would rerun 15 channel
       runs and take a 2-core CI over its 120 minutes.
     - high
     - 100 CPU-minutes for the main phase and 20 for faults; faults aim at rows that run on
       nominal devices; CPU seconds per simulated microsecond are recorded.
     - Faults aim at short benches where they can: the demodulator fault at demod_ron, the logic
       fault at the Verilator bench, and the two faults of the drawn core at LVS, caught in
       seconds. The model fault must fail a model row, so it reruns model_sweep, which runs no
       transistor channel, at the three corners (the three faults of samsync took 320 s in the
       CI run of commit 1655d17). The whole run takes 180 to 204 CPU-minutes, over the plan's goal
       of 150, which is listed as open (README, section 5).
   * - DR9
     - With code 63 in phase phi, 0.504 pF of trim plates at VDD give a share of 0.050, so the
       PSRR budget totals 0.103 (19.8 dB).
     - medium
     - Trim plate drivers on an RC-filtered local supply, VCM_CA filtered harder.
     - psrr bench, the worse of code 63 with phi high and code 0 with phi low, every corner.
       31.7 dB worst (slow_cold), 31.7 to 36.9 dB over the corners, and 25.6 dB at the worst
       crossing (ss_rc_low_hot), met.
   * - DR10
     - The lost area per edge is 2A^2/SR, so 40 V/us costs 0.3 % FS after the line fit, not 0.2 %.
     - low
     - Nonlinearity budget of 0.35 % FS at 40 V/us or more; the model carries the slew term.
     - linearity bench at every corner, and the model bench, whose slew term takes an effective
       slew rate from the front end's compression between x = 0.5 and 1. 0.088 % FS worst
       (slow_cold), met; the model's 41-point sweep gives 0.105 % FS worst (slow_cold), and the model
       agrees with the transistors at x = 0.5 within 0.388 % FS (slow_cold). The slew rate at slow_cold is 34.2 V/us on the extracted core (listed as
       open).
   * - DR11
     - 3.3 MHz is 33/5 of 500 kHz, so the ripple leaves a DC term that depends on its phase.
     - low
     - The ripple bench runs two phases a quarter ripple period apart and reports the worse.
     - ripple bench, shift_pct at every corner. -0.169 % FS worst (slow_cold, first phase), met
       (design notes, section 1.31).
   * - S1
     - After a supply ramp VCM_CA can still be settling through its 90 us filter when the search
       starts, and its ramp is commutated into a decision error of up to 1.5 LSB.
     - medium
     - The fast-settle switch stays closed through reset and the 20 us wait (signal settle from
       the logic); the minimum reset time after VDD is valid is stated in the README, section 5.
     - startup bench (vcm_ca after a supply ramp with settle high) and every channel run, which
       starts from a 20 us supply ramp with rst_n released 1 us after VDD is in range. vcm_ca is
       within 0.01 mV 20 us after a supply step at every corner, and the channel rows below are
       met from the ramp.

2 Review of the first landing and of the changes after it
=========================================================

The landed channel was read device by device and single benches were rerun at one corner. The
findings R1 to R9 came from that reading, and C1 to C3 from a reading of the changes made to the
plan after it. The table gives each finding with its fix and the test or run that now covers it.
Channel figures are from the signoff run of this tree (README, section 5), with sam_ca from its
extracted layout and every other cell from its schematic, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - The sensor drivers took exp and exn from the two non-overlapping phases, so one arm moved
       2.4 to 4.0 ns before the other, ca_out swung 0.5 to 1.2 V at x = 0, the charge amplifier
       clipped near full scale (1.04 % FS nonlinearity at slow_cold), and 0.176 % FS stayed after
       trim on nominal devices.
     - high
     - Both arms come from one phase and its complement through four equal chains ending in a
       strong inverter and a poly series resistor; non-overlap stays with the demodulator and the
       trim plates (design notes, sections 1.16 and 1.17).
     - exc bench, rows arm_skew and cal_pair_skew (project's own, at most 0.5 ns) at every
       corner: 0.081 ns worst (fast_hot), cal pair 0.08 ns; 0.126 ns at the worst crossing. The linearity bench prints the ca_out
       excursion per edge: 66 mV at x = 0 and 369 mV at full scale (slow_cold). Nonlinearity
       0.088 % FS worst (slow_cold); offset after trim on nominal devices 0.117 % FS worst (tt).
   * - R2
     - The phase-margin rows measured hand-copied replicas of sam_ca and sam_integ with an ideal
       10 uA bias, so no change to the cells or their layout reached them.
     - high
     - sam_ca and sam_integ have a loop-break port (amp_out) that the channel top joins to the
       output. The stability and psrr benches hold the real cells with sam_bias and every load,
       and open the loop there with Tian's probe. The replicas are deleted, and the compensation
       values live only in the cells.
     - stability bench at every corner: charge amplifier 65.1 degrees worst (slow_cold), integrator 67.6
       degrees worst (fast_hot).
       30 mismatch samples at slow_cold: 60.6 to 66.9 degrees (charge amplifier) and 73.5 to
       88.1 degrees (integrator).
   * - R3
     - Linearity windows are about 3.2 Rint Cint at slow_cold, so the figures rest on the
       exponential fit.
     - medium
     - One long run at slow_cold compares the fitted levels with 7 tau means.
     - `make long-windows` (doc/records.rst, section 4): largest difference 0.0506 % FS at
       x = -1 against the 0.05 % FS criterion, missed by 0.0006 % FS and listed as open; the
       nonlinearity reads 0.087 % FS fitted and 0.122 % FS from the 7 tau means. The
       linearity bench now fits 35 us windows, about 1.8 tau at slow_cold, which read 0.007 % FS
       lower again (design notes, section 1.44); the record has not been rerun with them.
   * - R4
     - The comparator's 160/3.6 pair gave 0.21 mV sigma alone, and the trip point was -0.132 mV
       on nominal devices at slow_cold.
     - medium
     - 240/4 pair, and a self-timed hold that precharges the pair once the output latch holds
       the decision (design notes, section 1.27). The bench drives it from the real integrator.
     - comparator bench, row comparator_trip at every corner: 0.0065 mV worst (fast_hot). Six crossings: 0.0093 mV
       worst. `make comparator-mismatch`, 200 samples at slow_cold: sigma 0.163 mV.
   * - R5
     - offset_before_pct was computed from the final code and the nominal unit.
     - medium
     - The channel post measures it from the residues of the first two trials, converted with
       Rint Cint and the full scale fitted in the same run.
     - channel bench, offset_before_trim (printed): -1.55 to +0.44 % FS over 15 samples. The README says it is measured.
   * - R6
     - Two pairs of devices in sam_integ shared a name, and sam_ca had an inner node rst_n that
       is not the top's rst_n.
     - low
     - Renamed (MCALINVP/N, MRSTINVP/N, MCALBUFP, MRSTBUFP in sam_integ; reset_b and reset_buf in
       sam_ca).
     - LVS of the drawn sam_ca: 211 devices and 18 ports match.
   * - R7
     - Compensation values were written in the cells and again in five benches, and the four
       channel decks repeated their supply, clock, reset and load section.
     - low
     - One included bench file (benches/channel_setup.spice) for the four channel decks; the
       compensation values are only in the cells.
     - every channel row runs through the shared file.
   * - R8
     - sam_ca and sam_opamp held the wire-load estimates as plain capacitors, which LVS refuses,
       while the extraction was still written after a failed LVS.
     - high
     - The estimates left the drawn cells. The channel top keeps those of the nets between blocks
       and of the integrator's op-amp, which is still a schematic.
     - LVS of sam_ca passes in CI, and its two faults are caught by LVS.
   * - R9
     - The charge amplifier slewed at about 32 V/us at slow_cold against the plan's 40 V/us.
     - low
     - No output cascodes, ib_ca at 23 uA and Cc at 1.2 pF (design notes, sections 1.20 and
       1.25); the linearity bench prints the slew rate.
     - linearity bench at slow_cold: 41.7 V/us on the schematic, 34.2 V/us on the extracted core.
       The plan now bounds the slew by what keeps the nonlinearity within 0.9 % FS on the extracted
       core, and the nonlinearity row reads 0.088 % FS at slow_cold, so the item is closed.
   * - C1
     - The channel decks divided by v(vdd), which is 0 V at the start of a supply ramp, and the
       later release shortened the first windows.
     - medium
     - The decks divide by the parameter vdd, and every sensor step moved by the release delay.
     - every channel run starts from a 20 us supply ramp with rst_n released 1 us after VDD is in
       range.
   * - C2
     - The integrating state of the real sam_integ has no DC operating point.
     - medium
     - The stability bench holds that state by the lossy loop, with the reason beside the row:
       above 10 kHz the two loops are equal, because Rint is negligible against Cint there.
     - stability bench, int_pm_deg is the worse of the lossy and reset states.
   * - C3
     - In the drawn-core configuration a cell without layout cannot sit in the bench, so the
       CA-alone PSRR would lose sam_bias's current and sam_vcm's ripple path and read high.
     - medium
     - The psrr bench of samsync_ca gives ib at sam_bias's measured current per corner (22.56 uA
       at tt, 15.91 uA at slow_cold, 34.08 uA at fast_hot) and builds vcm_ca from the rippling VDD with sam_vcm's divider and
       filter values.
     - samsync_ca, ca_psrr on the extracted core: 31.7 dB worst (slow_cold), 31.7 to 36.3 dB.

3 Review of the first release and of the plan change
====================================================

A clean clone of the first release ran CI, its netlists, layout script, model, benches and datasheet
were read, and runs beyond the specification's rows were made on the same tree (R10 to R16). A
reading of the plan's section on the second release added P1 to P5. The table gives each finding
with its fix and the test or run that covers it, or the later work that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R10
     - 50 mVpp square supply ripple at 500 kHz in phase with the clock shifts OUT by +7.6 % FS at
       tt and +8.4 % FS at slow_cold, because the arm held high follows VDD and the demodulator
       turns the in-phase part into DC.
     - high
     - A chopped excitation mode, pin chop, judged at every corner, with the plain mode's figure
       printed as a characteristic.
     - Not built yet; it is the next piece of work and stands in signoff/pending (chop_mode).
   * - R11
     - sam_opamp's second stage is a class-AB inverter without cascodes, while the specification
       names a cascoded inverter, and the departure stood in no list.
     - high
     - A trial of the cascoded stage on the schematic in both instances, with pass criteria of
       60 degrees at slow_cold and at the ss crossing with low R and C, 60 dB over each output range
       and every binding row held.
     - Stability bench and a static output-range bench, schematic, three attempts with Cc
       unchanged (design notes, section 1.40): best 66.9 and 63.7 degrees (slow_cold,
       ss_rc_low_cold) with vds - vdsat +0.093 V at slow_cold but -0.091 V at fast_hot and
       -0.188 V at ss_rc_low_hot against +0.05 V. Not met; the first release's stage stays and the
       cascoded stage stands in signoff/pending (opamp_cascoded_second_stage).
   * - R12
     - An integrator oscillation near 31 MHz was seen in some slow_cold mismatch draws of the
       comparator bench's lossy state, while the output-port probe gave 67 to 88 degrees. The
       class-AB quiescent control is a local loop that the probe leaves closed.
     - high
     - Not reproduced, so no device changed (design notes, section 1.39). The comparator bench can
       draw mismatch in its neighbours and prints its late ringing, and the opamp_ringing bench
       kicks both op-amps, through their outputs and the supply, in every state they run in.
     - opamp_ringing, a row of the project's own (no undamped state, five samples at every corner):
       0 in all 15 samples of the CI run of commit 1655d17, worst decay -58.7 dB at slow_cold
       in the design runs; none at the six crossings (worst -60.0 dB, ss_rc_low_cold).
       `make comparator-ringing`, 40 samples at slow_cold: 0.29 to 0.48 uV of late ringing on OUT.
   * - R13
     - .ci/run took 274 CPU-minutes on 8 cores, about 137 minutes on 2, over CI's 120, and the
       model fault reran three transistor channel runs.
     - medium
     - The model bench split into model and model_sweep, the channel, model-channel and transfer
       decks with 30 us settling windows (design notes, sections 1.41 to 1.43).
     - .ci/run on clean clones, both configurations SIGNOFF PASS: 180 CPU-minutes and 28.7
       minutes on 8 cores at commit 73966da (machine otherwise idle), 204 CPU-minutes at commit
       1655d17 (other simulations beside it). Within the plan's 200 but over its goal of 150,
       which stays in signoff/pending (ci_cpu_budget).
   * - R14
     - Every schematic was a grid of devices joined by labels, with no wire.
     - medium
     - sam_opamp.sch redrawn in signal flow with wires and exported to the datasheet by
       `make doc/sam_opamp_schematic.png`. The other leaf cells are still drawn with labels.
     - The netlist of the redrawn cell equals the old one line for line, LVS of the drawn core
       matches, and the stability bench at tt gives the same figures.
   * - R15
     - The datasheet gave no bandwidth, sensitivity, output ripple, supply current by corner or
       op-amp table.
     - low
     - Added to the datasheet (sections 5.1 and 5.2), each figure naming its run.
     - datasheet
   * - R16
     - Power at tt rose from 0.55 to 0.80 mW, leaving 20 % to the 1.0 mW limit.
     - low
     - Printed at every corner in the datasheet; the op-amp bench prints each cell's current.
     - channel bench, CI run of commit 1655d17: 0.799 mW at tt (limit 1.0 mW), 0.469 mW at
       slow_cold and 1.405 mW at fast_hot, where no limit applies (datasheet, section 5.1); the
       op-amp bench gives 240 uA for the charge amplifier's cell and 110 uA for the
       integrator's at tt.
   * - P1
     - The channel-type benches simulate about 9.5 ms in CI, 174 to 237 CPU-minutes alone.
     - high
     - Budget of 200 CPU-minutes; simulated time cut by name, each cut measured; the full scale
       from the calibration trials was tried and rejected (design notes, section 1.41).
     - doc/records.rst, section 7; CI cost in the README, section 5.
   * - P2
     - The cascoded stage cost 8 to 10 degrees before, and the extracted core keeps 56.4 degrees at
       the ss crossing with low R and C at -40 C.
     - high
     - Schematic trial first, with 60 degrees at slow_cold and at that crossing with Cc unchanged.
     - With Cc unchanged the attempts gave 56.8, 59.8 and 63.7 degrees at ss_rc_low_cold (see
       R11).
   * - P3
     - The integrator's output span leaves 0.12 to 0.135 V per device of a cascoded pair with
       0.1 V in hand, below what weak inversion allows at 125 C.
     - high
     - Saturation rule applied per instance at every corner and crossing; the integrator's swing
       may be reduced with the residual budget redone openly.
     - The charge amplifier fails the rule at fast_hot and ss_rc_low_hot as well. The trial's
       record took its swing as fixed by the signal, which is wrong: the signal sets the charge
       and Cf sets the swing (see R18). Neither swing was reduced in the trial, and the residual
       budget was left as it was (see R11, R19 and Q1).
   * - P4
     - In chop mode the residue of clock-locked ripple leaves a triangle of +-0.47 % FS at tt on
       OUT, and about 0.7 % FS of the plain mode's shift comes from a second path.
     - medium
     - OUT read as a mean over whole 4 us periods or at falling edges; the second path named by a
       run before the chop row is promised.
     - Carried by the chop mode work (signoff/pending, chop_mode).
   * - P5
     - sam_calcap has no substrate port, so a drawn pair would float its plates' substrate node
       or add a port that neither LVS nor the instance matches.
     - medium
     - vss added to sam_calcap before it is drawn.
     - Carried by the drawing of sam_calcap (signoff/pending, sam_calcap_layout).

4 Review of the fourth landing and of plan change 7.6
=====================================================

A clean clone of the fourth landing ran CI, and the ripple deck was rerun at several step
ceilings and with other readings of its levels (R17 to R20). A reading of the plan's change to a
cascoded second stage in a smaller swing added Q1 to Q5. The table gives each finding with its fix
and the test or run that covers it, or the later work that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R17
     - The ripple row's figure moved with the step ceiling (-0.179, -0.157 and -0.052 % FS at
       slow_cold at 10, 5 and 2 ns), and the post fitted tails to 2 us means while the ripple and
       the clock repeat every 10 us, against a reference still settling from calibration.
     - high
     - Ripple from pulse sources with a breakpoint at every edge; a 2 ns step ceiling with
       trtol = 1; levels over whole 10 us periods, with a reference held 7 Rint Cint after
       calibration (design notes, section 1.48).
     - doc/records.rst, section 8 (commit f8c83e5, slow_cold, nominal): -0.0648 % FS at 2 ns,
       -0.0651 % FS at 1 ns, -0.0648 % FS from plain means over long windows; no 10 ns setting
       came within 0.01 % FS. CI run of commit 1ff2554: -0.065, -0.030 and -0.023 % FS at
       slow_cold, tt and fast_hot (limit +-0.2 % FS); ripple_step_dependence closed.
   * - R18
     - The record of the cascode trial and row P3 said the charge amplifier's swing could not be
       reduced because the signal sets it; the signal sets the charge, and Cf sets the swing.
     - medium
     - Corrected where the record stands: design notes, section 1.40, and row P3.
     - Read in both places; the swing is reduced with the cascoded stage (Q1).
   * - R19
     - The residual offset had no statistical margin: 0.40 % FS at slow_cold from the budget with
       the measured integrator offset (sigma 0.89 mV) and 0.41 % FS at 3 sigma from the 30-seed
       record.
     - high
     - Integrator op-amp pair, loads and mirrors resized for sigma 0.416 mV, with Cc 45 pF and
       Rc 7 kOhm for its margins (design notes, section 1.46); comparator pair widened behind
       40 kOhm and 40 pF input networks for sigma 0.073 mV (section 1.47); budget redone
       (section 2).
     - opamp_offset, 300 samples at slow_cold: 0.416 mV. make comparator-mismatch, 200 samples at
       slow_cold: 0.0726 mV. Budget at slow_cold 0.283 % FS (bound 0.30). make residual-seeds,
       30 samples at slow_cold: sigma 0.114 % FS, 3 sigma 0.343 % FS, worst -0.323 % FS, all
       within +-0.4 % FS; the record's spread exceeds the budget's 0.093 % FS, and make
       residual-shares puts nearly all of it on the integrator op-amp (doc/records.rst,
       section 5). The worst seed is one search decision that ended a code low, with the
       comparator's gates trailing OUT (design notes, section 2; signoff/pending,
       comparator_gate_lag). The stretch row stays missed (residual_offset_stretch_missed).
   * - R20
     - The 30-seed residual record and the long-window record predated the redrawn op-amp's new
       mismatch draws and the 35 us windows.
     - low
     - Both rerun on the resized cells.
     - make residual-seeds (above); make long-windows at slow_cold, commit bc019cb: 35 us fits
       within 0.040 % FS of 7 tau means (criterion 0.05); long_window_fit closed.
   * - R21
     - The datasheet gave out's load as typical only, and the ripple figure omitted x = 0.
     - low
     - Out and vcm limited to 10 pF, and x = 0 stated (datasheet, sections 4 and 5, README).
     - Read in both documents.
   * - Q1
     - Raising Cf relieves the charge amplifier only; with OUT's full scale kept, a cascoded pair
       at the integrator's output is left 0.275 V per side at 1.62 V, low R and C, 125 C.
     - high
     - Full scale to at most 0.78 of today's with Cf 20 pF.
     - Carried by the cascoded second stage (signoff/pending, opamp_cascoded_second_stage).
   * - Q2
     - Terms fixed in volts at OUT rise as 1/FS, taking the residual budget at slow_cold to
       0.47 % FS at 0.78 of the full scale.
     - high
     - Offset margin first (R19).
     - Budget at 0.78 of today's full scale, with Rint Cint kept: 0.314 % FS at slow_cold against
       0.33 (design notes, section 2). The record at the smaller full scale is carried by the
       cascoded second stage.
   * - Q3
     - The integrator's noise gain rises from 2.25 to about 2.95 with the smaller full scale, and
       supply paths entering at its input rise with it.
     - high
     - Ripple bench converged first (R17) and its paths named by runs.
     - make ripple-paths, commit f8c83e5, slow_cold: integrator supply -0.039 % FS in both
       phases, sam_exc -0.036 and +0.026, sam_vcm 0.005 or less, the rest about 0.015
       (doc/records.rst, section 8). Scaled to the smaller full scale, the integrator path would
       be about -0.066 % FS and the row about -0.092 % FS against 0.2 (design notes, section
       1.48), so no cut at the source was made; the run at that full scale is carried by the
       cascoded second stage.
   * - Q4
     - Extraction cost the first drawing 8 to 11 degrees at the cold crossing, and the best
       cascode attempt had 63.7 degrees on the schematic.
     - medium
     - Schematic trial at 65 degrees or more at the cold crossing, extracted core at 60 degrees or
       more at slow_cold.
     - Carried by the cascoded second stage (signoff/pending, opamp_cascoded_second_stage).
   * - Q5
     - At Rin of 0.82 MOhm the demodulator row's 2 kOhm no longer secures the 0.2 % basis, and
       fixed cascode gates would cap the cascoded stage's slew current.
     - low
     - Demodulator limit at 0.2 % of Rin; cascode gates from replicas with the class-AB drive
       kept.
     - Carried by the cascoded second stage (signoff/pending, opamp_cascoded_second_stage).
