======================
samsync design records
======================

1 Runs outside CI
=================

Some runs are too long for CI or need a bench of their own. Each is a target of the Makefile,
runs with `signoff sim` from records/records.toml (the sign-off configuration with more corners
and benches) or records/comparator.toml, and was run once from the tree named in its section, on
2026-12-23 and, for sections 3, 4, 5 and 8, on 2026-12-24. sam_ca was simulated from its
extracted layout (capacitance only) wherever it sits in the bench, and every other cell from its
schematic with the estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench, corner
     - Runs
     - Result
   * - `make trim-step`
     - trim_step, tt
     - 23
     - the final code steps once across each threshold (section 2)
   * - `make comparator-mismatch`
     - comparator alone with its real neighbours, slow_cold
     - 200 fixed-seed samples
     - sigma 0.0726 mV (section 3)
   * - `make comparator-ringing`
     - comparator with mismatch drawn in its neighbours as well, slow_cold
     - 40 fixed-seed samples (run comparator_ringing40, the target's command with -j 2)
     - late peak-to-peak of OUT 0.29 to 0.48 uV, no oscillation seen (design notes, section 1.39)
   * - `make long-windows`
     - long_windows, slow_cold
     - 1
     - 35 us fits within 0.040 % FS of 7 tau means (section 4)
   * - `make residual-seeds`
     - channel, slow_cold
     - 30 fixed-seed samples
     - sigma 0.114 % FS, -0.323 to +0.173 % FS (section 5)
   * - `make residual-shares`
     - channel with the integrator cell's or its op-amp's mismatch switched off, slow_cold
     - 2 x 10 fixed-seed samples
     - share of the integrator cell and of its op-amp in the residual (section 5)
   * - `make ripple-convergence`
     - ripple at 2 ns, 1 ns and 10 ns settings, and long windows, slow_cold
     - 9
     - shift settled at 2 ns within 0.0006 % FS of 1 ns (section 8)
   * - `make ripple-paths`
     - ripple with sam_exc, sam_vcm or sam_integ on a quiet supply, slow_cold
     - 3
     - share of each supply path (section 8)
   * - `make crossings`
     - the shortest bench of each block at six crossings
     - 42
     - doc/crossings.rst
   * - `signoff sim` of the channel bench
     - channel, tt, slow_cold and fast_hot
     - 9
     - long and short windows and a looser tolerance compared (section 7)
   * - model sweeps (in every CI run)
     - model_sweep, tt, slow_cold and fast_hot
     - 3
     - 41-point nonlinearity 0.104 % FS worst, residual over the offset sweep -0.106 to +0.218 % FS
       (section 6)

2 Trim step across the search thresholds
========================================

A trim change leaves a step on Cf, so a search that does not reset the charge amplifier with every
new trial code can end one code off near a decision threshold. The trim_step bench adds a bench
capacitor from one calibration-pair drive to sens, which adds an offset during the search only,
and prints the final code after calibration. The capacitor was stepped by 0.8 fF (0.1 LSB) across
the MSB threshold, where the code passes from 32 to 31, and across the bit-4 threshold, where it
passes from 16 to 15. A positive step lowers the code, and one code is about 9.5 fF of the bench
capacitor on this drive (16 codes between the two thresholds, 152 fF apart).

The table gives the final code at each step. The points were run in four invocations of the same
bench at tt (out folders trim_coarse, trim_fine, trim_b4 and trim_b4f); `make trim-step` runs the
same 23 points in one.

.. list-table::
   :header-rows: 1

   * - Bench capacitor (fF)
     - Final code
   * - -8.0, -7.2, -6.4, -5.6, -4.8
     - 32
   * - -4.0, -3.2, -2.4, -1.6, -0.8, 0
     - 31
   * - 120
     - 18
   * - 128, 136
     - 17
   * - 140, 144, 144.8, 145.6, 146.4, 147.2
     - 16
   * - 148, 152, 156
     - 15

Across each threshold the code changes once, by one, and never returns, so no step on Cf is left
to flip a later decision. The MSB threshold lies between -4.8 and -4.0 fF, about half a code from
the nominal offset, as the half unit intends.

3 Comparator offset under mismatch
==================================

The comparator bench drives sam_comp from the real integrator in its lossy state, with sam_bias
and sam_vcm, and finds the trip point of each sample by bisection on OUT - VCM, two strobes a run.
The neighbours take no mismatch draw, so each sample holds the comparator's own offset, the pair
and the latch together. `make comparator-mismatch` ran 200 fixed-seed samples at slow_cold on
commit 14c0906, whose comparator is the one of this tree (480/8 pair, 40 pF on each input) and
whose integrator is the one before the resize of design notes, section 1.46. The old cell was run
on the same seeds from a scratch configuration on commit 5f1036e. The table gives both.

.. list-table::
   :header-rows: 1

   * - Figure
     - 240/4 pair, 10 pF
     - 480/8 pair, 40 pF
   * - trip point sigma
     - 0.1415 mV
     - 0.0726 mV
   * - trip point mean
     - +0.0129 mV
     - +0.0051 mV
   * - trip point range
     - -0.369 to +0.507 mV
     - -0.181 to +0.252 mV
   * - decision time for 0.1 mV
     - 45.9 to 47.3 ns
     - 88.5 to 90.6 ns
   * - kick on vcm, left at the release of the integrator reset
     - 2.08 mV, 163 uV
     - 3.10 to 3.24 mV, 244 to 258 uV

The plan's sigma of 0.10 mV is met, and the record's configuration now judges that figure. The
first record of this bench gave 0.163 mV for the old cell, on mismatch draws made before the
op-amp schematic was redrawn (design notes, section 1.45). One sigma of the new cell is about
0.027 % FS at OUT at slow_cold with the estimated gate lag of design notes, section 1.47.

4 Long windows against the fitted levels
========================================

The linearity bench fits a first-order tail to the first 35 us of each window after a step of x,
about 1.8 Rint Cint at slow_cold, where the integrator's time constant is longest. The
long_windows bench holds the seven values of the linearity bench for 165 us each, 8.5 Rint Cint,
and its post compares the level that the linearity bench would fit to the first 35 us of each
window with the plain mean of the same window after 7 tau. `make long-windows` ran once at
slow_cold on commit bc019cb, with the integrator and comparator of this tree (out folder
build/records/long_windows). The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - largest difference, fitted less settled
     - -0.0398 % FS, at x = -1
   * - nonlinearity from the fitted levels
     - 0.101 % FS
   * - nonlinearity from the 7 tau means
     - 0.125 % FS
   * - Rint Cint fitted
     - 19.44 us
   * - calibrated code
     - 32

The criterion is agreement within 0.05 % FS, and the run meets it. The fitted levels read the
nonlinearity 0.024 % FS low at slow_cold, small against the specification's 1.0 % FS. The first
record of this bench, with 65 us fits on the cells before the op-amp resize, gave -0.0506 % FS.

5 Residual offset over 30 seeds
===============================

The channel bench ran at slow_cold with 30 fixed-seed mismatch samples three times: before the
first resize of the integrator's op-amp (out folder build/records/residual_seeds_before), after it
(commit 1655d17's cells, on the mismatch draws before the op-amp's redraw), and on the cells of
this tree (commit bc019cb, with the integrator op-amp and the comparator resized for offset, out
folder build/records/residual_seeds). In the first run the post of six runs failed on a missing
scipy module and was rerun on their saved waveforms with the same command.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the first resize
     - After the first resize
     - This tree
   * - residual offset, mean
     - n/a
     - n/a
     - -0.0275 % FS
   * - residual offset, sigma
     - 0.154 % FS
     - 0.136 % FS
     - 0.114 % FS
   * - residual offset, 3 sigma (bound of the design notes, section 2)
     - 0.46 % FS
     - 0.41 % FS
     - 0.343 % FS (0.283 % FS)
   * - residual offset, range
     - -0.344 to +0.392 % FS
     - -0.243 to +0.321 % FS
     - -0.323 (sample 9) to +0.173 % FS
   * - seeds outside +-0.2 % FS (stretch)
     - 7 of 30
     - 3 of 30
     - 2 of 30
   * - offset before trim, sigma and range
     - n/a, -3.49 to +2.25 % FS
     - n/a, -1.55 to +1.55 % FS
     - 0.308 % FS, -0.367 to +0.782 % FS
   * - codes
     - n/a
     - n/a
     - 29 to 34
   * - nominal devices, residual and code
     - -0.130 % FS
     - -0.076 % FS
     - -0.028 % FS, code 32

Every sample is within the specification's +-0.4 % FS. On this tree the residual falls with the
offset before trim at a slope of -0.198.

`make residual-shares` reruns ten of the same seeds (1 to 10) with the mismatch of the integrator
cell, or of its op-amp alone, switched off, every other device drawn as before (cells of commit
7d09c5a, targets as committed in d771764, out folders build/records/residual_shares_integ and
build/records/residual_shares_opamp).

.. list-table::
   :header-rows: 1

   * - Mismatch switched off
     - Residual, sigma
     - Offset before trim, sigma
     - Codes
   * - integrator cell
     - 0.0147 % FS (mean -0.0265 % FS)
     - 0.038 % FS
     - 32 in every seed
   * - integrator op-amp
     - 0.0153 % FS
     - 0.037 % FS
     - 32 in every seed

With the integrator's op-amp exact, no seed leaves code 32, and the rest of the channel moves the
residual by a sigma of 0.015 % FS. Switching off the rest of the integrator cell as well changes
that by less than ten seeds resolve (0.0147 against 0.0153 % FS). The decomposition into the
budget's terms is in the design notes, section 2.

Sample 9 ends one code low. Its last trial, at code 31, left OUT 0.324 mV below VCM at the strobe,
and the comparator cleared the bit; sample 8 kept its bit at 0.308 mV below. At code 31 sample
9's residual would have been about -0.05 % FS, one code step (0.275 % FS) above. Copies of the
decks of samples 9 and 8 at reltol 1e-4, tenfold tighter than the bench's, with the transient cut
at 160 us (commit d771764, build/design/tol), took the same decisions at 0.3231 and 0.3070 mV. The
design notes, section 2, give the likely cause: the comparator's gates trail a falling OUT.

6 Model sweeps
==============

The channel model runs in milliseconds, so the model_sweep bench of every CI run carries the two sweeps
that are too long for the transistors: the 41-point sweep of x from -1 to +1 after the model's own
calibration, and the sweep of the channel's input offset over +-3 LSB in 0.05 LSB steps, with a
full calibration at each of the 121 steps. The model's parameters come from the block runs of the
same bench at the same corner (datasheet, section 9). The table gives the figures of the model
bench in the CI run of commit 71ec5e8, with sam_ca from its extracted layout in the block runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - 41-point nonlinearity (% FS)
     - Residual over the offset sweep (% FS)
     - One code (% FS)
   * - tt
     - 0.044
     - -0.106 to +0.116
     - 0.233
   * - slow_cold
     - 0.105
     - -0.046 to +0.218
     - 0.276
   * - fast_hot
     - 0.072
     - -0.053 to +0.131
     - 0.192

At every corner the residual is a sawtooth one code wide, so the half unit centres the search as
the review of the plan asked (DR2). At slow_cold the sawtooth sits 0.086 % FS above zero, because
Rint Cint is 1.21 times the trial there and the integrator's offset reaches the trial and the
operation differently (design notes, section 2). The residual stays inside the +-0.4 % FS limit at
every offset, and inside the +-0.2 % FS stretch limit except at slow_cold, where it reaches
+0.218 % FS. The datasheet (section 6) plots both sweeps at tt.


7 Shorter channel windows and a looser solver tolerance
=======================================================

The channel deck of commit 1bfe197 held x = 0 until 216.5 us and x = 1 until 281.5 us. The deck of
commit c46611f steps x at 191.5 us and ends at 221.5 us (design notes, section 1.42). Each was run
once with `signoff sim signoff/samsync.toml channel --corner CORNER --samples 0` on nominal devices,
with sam_ca from its extracted layout. The short deck was also run with reltol = 2e-3 (design
notes, section 1.43). CPU-s is user time read with GNU time, and points are the data rows of the
transient. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Deck
     - Code
     - Offset (% FS)
     - Full scale (mV)
     - Rint Cint (us)
     - CPU-s
     - Points
   * - tt
     - long
     - 32
     - +0.1174
     - 410.25
     - 16.099
     - 400
     - 71,174
   * - tt
     - short
     - 32
     - +0.1173
     - 410.25
     - 16.099
     - 328
     - 55,739
   * - tt
     - short, reltol 2e-3
     - 32
     - +0.1175
     - 410.25
     - 16.099
     - 223
     - 45,342
   * - slow_cold
     - long
     - 32
     - -0.0755
     - 329.25
     - 19.357
     - not timed
     - 72,400
   * - slow_cold
     - short
     - 32
     - -0.0805
     - 329.29
     - 19.359
     - 289
     - 56,788
   * - slow_cold
     - short, reltol 2e-3
     - 32
     - -0.0812
     - 329.29
     - 19.359
     - 236
     - 45,818
   * - fast_hot
     - long
     - 30
     - +0.0199
     - 507.73
     - 13.335
     - not timed
     - 70,190
   * - fast_hot
     - short
     - 30
     - +0.0206
     - 507.73
     - 13.336
     - 279
     - 54,820
   * - fast_hot
     - short, reltol 2e-3
     - 15
     - -3.015
     - 507.76
     - 13.336
     - 215
     - 43,595

The short deck keeps the code at every corner, the offset within 0.005 % FS and the full scale within
0.013 %, and saves 60 us of the 281.5 us and 22 % of the time points (18 % of the CPU time at tt). The looser tolerance ends
the search at code 15 at fast_hot and is not used.

The same short deck with a 50 ns step ceiling in place of 10 ns (commit f438d49) gave the
figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Offset (% FS)
     - Full scale (mV)
     - CPU-s
     - Points
   * - tt
     - 32
     - +0.11727
     - 410.25
     - 226
     - 40,713
   * - slow_cold
     - 32
     - -0.08054
     - 329.29
     - 238
     - 42,142
   * - fast_hot
     - 30
     - +0.02062
     - 507.73
     - 217
     - 39,361

Against the 10 ns ceiling the code is unchanged at every corner, the offset within 0.00002 % FS
and the full scale unchanged, and a run takes 18 to 31 % less CPU time.

8 Ripple convergence
====================

The ripple bench adds two pulse sources in series with the supply ramp, so every 1 ns ripple edge
is a breakpoint. Each phase runs for 198 ripple periods (60 us) from 330 us, more than 7 Rint Cint
after calibration at slow_cold. The post reads every level over whole 10 us periods, the common
period of the 3.3 MHz ripple and the 500 kHz clock. The x = 0 reference is the plain mean of the
periods that start 7 tau or more after calibration. Each phase is the asymptote of a tail with the
Rint Cint of the x = 1 step, fitted from its second period on. The long-window deck
(records/ripple_long.sp) holds the reference and each phase for 170 us and takes plain means of
the periods after 7 tau.

Each run is `signoff sim records/records.toml BENCH --corner slow_cold` on nominal devices, with
sam_ca from its extracted layout and every other cell from its schematic, and `make
ripple-convergence` reruns them. The step settings were compared on commit 5f11d98, with the
integrator op-amp and comparator of the fourth landing. The 2 ns and 1 ns ceilings and the long
windows were rerun on commit f8c83e5, with the cells of this tree. CPU-s is user and system time
read with GNU time on a machine shared with other simulations, where equal runs differ by up to a
quarter, and points are the data rows of the transient. The table gives the shift of each phase.

.. list-table::
   :header-rows: 1

   * - Setting
     - Cells
     - Phase 1 (% FS)
     - Phase 2 (% FS)
     - Points
     - CPU-s
   * - former bench: tanh source, 10 ns, 2 us fits
     - fourth landing
     - -0.179
     - -0.011
     - 109,833
     - 760
   * - 10 ns
     - fourth landing
     - -0.0888
     - -0.0214
     - 145,904
     - 783
   * - 10 ns, breakpoints 1, 3, 7 and 15 ns after each edge
     - fourth landing
     - -0.0951
     - -0.0278
     - 154,770
     - 852
   * - 10 ns, reltol 1e-4
     - fourth landing
     - -0.0705
     - -0.0030
     - 276,500
     - 1,465
   * - 2 ns
     - fourth landing
     - -0.0610
     - +0.0070
     - 318,909
     - 1,455
   * - 2 ns, long windows, plain means after 7 tau
     - fourth landing
     - -0.0609
     - +0.0069
     - 502,090
     - 2,167
   * - 2 ns
     - this tree
     - -0.0648
     - +0.0029
     - 319,212
     - 1,068
   * - 1 ns
     - this tree
     - -0.0651
     - +0.0023
     - 550,240
     - 1,590
   * - 2 ns, long windows, plain means after 7 tau
     - this tree
     - -0.0648
     - +0.0029
     - 503,168
     - 1,705

On the cells of this tree the 2 ns and 1 ns ceilings agree within 0.0006 % FS in both phases, and
the long-window run with plain means agrees with the 2 ns run within 0.0001 % FS. No 10 ns setting
came within 0.01 % FS of the 2 ns figure. Every run but the former bench's uses trtol = 1, which
the bench sets. The bench takes 2 ns. Its 1,068 CPU-s at slow_cold are 1.4 times the 760 CPU-s of
the former bench on the cells of the fourth landing, both read on a shared machine. A short
ceiling only while the ripple runs was not tried: ngspice 45 takes the ceiling once for a whole
transient, and a source of dense breakpoints, the other way to hold the step short, cuts the step
to a tenth of the spacing after each breakpoint.

`make ripple-paths` moves the supply pin of one block of the top to a ramp without ripple and
reruns the bench at 2 ns, on commit f8c83e5. The table gives each run and the share of the block,
which is the full shift less the run's shift.

.. list-table::
   :header-rows: 1

   * - Block on a quiet supply
     - Phase 1 (% FS)
     - Phase 2 (% FS)
     - Share, phase 1
     - Share, phase 2
   * - none
     - -0.0648
     - +0.0029
     - n/a
     - n/a
   * - sam_exc (sensor arms, cal drives, demodulator and trim phases)
     - -0.0288
     - -0.0229
     - -0.0360
     - +0.0258
   * - sam_vcm (VCM and VCM_CA)
     - -0.0603
     - +0.0071
     - -0.0046
     - -0.0042
   * - sam_integ
     - -0.0259
     - +0.0416
     - -0.0390
     - -0.0387

The three shares add to -0.0796 and +0.0171 % FS, so the other blocks and the interaction of the
paths give +0.015 and -0.014 % FS. On the cells of the fourth landing the integrator's share was
-0.0335 % FS in both phases; the resized op-amp's lower loop gain at 3.3 MHz raised it to
-0.039 % FS.

