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
run that covers it. Results name the bench and corner that made them; every figure here is from
the schematic.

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
       0.1 mV, nominal devices). Trip point -0.001 mV at tt, +0.024 mV at fast_hot, -0.132 mV at slow_cold (missed, listed as open); the function row is met at every corner.
   * - DR2
     - The search keeps the largest code with a negative residue, so a fixed half unit cannot
       centre the residual; at slow_cold the residual reaches -0.40 % FS.
     - medium
     - The half unit is driven on the opposite phase during calibration only and held static in
       operation, so the operating residual is within +-0.5 LSB.
     - channel bench (residual_offset, five seeds a corner) and the logic's Icarus bench, which
       checks the final code at half-LSB points. The model sweep of the offset over +-3 LSB is not
       built yet. residual_offset met, 15 values from -0.03 to +0.33 % FS; the Icarus bench passes 694 checks.
   * - DR3
     - At 1.62 V and x = +-1 the integrator input common mode is 0.69 to 0.72 V, leaving about
       0.05 V on the input pair's tail while OUT must reach 0.34 V.
     - medium
     - The integrator op-amp is held to input 0.69 to 0.93 V and output 0.34 to 1.25 V at 1.62 V
       with at least 60 dB, and +-0.56 V at 1.98 V; full scale is 0.45 V at 1.8 V.
     - linearity bench at every corner; the op-amp's tail voltage, input common mode and gain at
       x = +-1 are printed by the linearity bench. At slow_cold and x = -1 the tail sits at 0.15 V with the input at 0.74 V, and the open-loop gain between x = -1 and +1 is 73.7 dB (83.1 dB at tt).
   * - DR4
     - With only the feedback Rint opened, the calibration null differs from the operating null by
       0.19 of the charge-amplifier offset less 0.34 Vos, 0.25 to 0.49 % FS.
     - medium
     - Both Rint open in calibration and both Cint are reset.
     - integ_null bench, row integrator_null: with ca_out 3 mV off VCM the integrated output
       after 8 cycles and the lossy output agree within 0.05 mV. -0.007 mV at tt, met. The row is held at tt, where Rint Cint equals T; at the extreme corners the difference is the budgeted term Vos (1 - Rint Cint / T).
   * - DR5
     - A trim change leaves a step on Cf that decays over Rf Cf = 10 us, so the MSB decision can be
       off by 0.65 LSB and the search can end one code low.
     - medium
     - ca_rst is asserted with int_rst in the first cycle of every trial, together with the new
       trial code.
     - channel bench (ca_rst in every trial, code and residual printed). The stepped bench
       capacitor sweep across the MSB and bit-4 thresholds is not built yet. Every trial asserts ca_rst with the new code; the sweep is listed as open.
   * - DR6
     - In reset the charge amplifier is a follower into the 46 pF summing node; a loop built for
       60 degrees in operation falls to 13 to 30 degrees.
     - medium
     - Resistive reset (switch in series with at least 30 kohm) across Cf; the CA stability
       figure is the worse of operation and reset.
     - stability bench, ca_pm_deg with ca_rst on and off, every corner. 58.15 degrees in reset and 58.19 in operation at slow_cold, the worst corner.
   * - DR7
     - One compensation cannot serve both op-amps: the integrator at unity feedback into 10 pF
       reaches about 26 degrees, or the CA's loop gain at 500 kHz falls to 3.
     - high
     - One op-amp design with cc and rc as instance parameters; the integrator takes a larger Cc.
     - stability bench (ca_pm_deg, int_pm_deg) and psrr bench (loop gain at 500 kHz printed),
       every corner. CA 58.2 degrees and integrator 76.7 degrees worst (slow_cold); CA loop gain at 500 kHz 16.8 to 20.2.
   * - DR8
     - The CI budget left out the fault phase; a fault on a sampled row would rerun 15 channel
       runs and take a 2-core CI over its 120 minutes.
     - high
     - 100 CPU-minutes for the main phase and 20 for faults; faults aim at rows that run on
       nominal devices; CPU seconds per simulated microsecond are recorded.
     - The planted fault aims at function_typical. CPU figures are in the README, section 5. The fault is caught (40.6 % FS). The whole run takes 155 CPU-minutes, over the budget, and is listed as open.
   * - DR9
     - With code 63 in phase phi, 0.504 pF of trim plates at VDD give a share of 0.050, so the
       PSRR budget totals 0.103 (19.8 dB).
     - medium
     - Trim plate drivers on an RC-filtered local supply, VCM_CA filtered harder.
     - psrr bench, the worse of code 63 with phi high and code 0 with phi low, every corner.
       23.6 dB at slow_cold, 38.9 dB at fast_hot, 48.3 dB at tt, met.
   * - DR10
     - The lost area per edge is 2A^2/SR, so 40 V/us costs 0.3 % FS after the line fit, not 0.2 %.
     - low
     - Nonlinearity budget of 0.35 % FS at 40 V/us or more; the model carries the slew term.
     - linearity bench at every corner; model agreement not built yet. 0.27 % FS at tt and 0.18 % FS at fast_hot, 1.04 % FS at slow_cold (missed, listed as open).
   * - DR11
     - 3.3 MHz is 33/5 of 500 kHz, so the ripple leaves a DC term that depends on its phase.
     - low
     - The ripple bench runs two phases a quarter ripple period apart and reports the worse.
     - ripple bench, shift_pct at every corner. 0.098 % FS worst (slow_cold, second phase), met.
   * - S1
     - After a supply ramp VCM_CA can still be settling through its 90 us filter when the search
       starts, and its ramp is commutated into a decision error of up to 1.5 LSB.
     - medium
     - The fast-settle switch stays closed through reset and the 20 us wait (signal settle from
       the logic); the minimum reset time after VDD is valid is stated in the README, section 5.
     - startup bench (vcm_ca after a supply ramp with settle high); a channel run started from a
       supply ramp is not built yet. vcm_ca within 0.01 mV 20 us after a supply step at every corner.
