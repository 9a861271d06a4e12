==========================
samsync corner crossings
==========================

1 Crossings
===========

The three sign-off corners hold the process, supply and temperature together. The crossings below
take the combinations that the ranges allow and the sign-off corners leave out: slow transistors
when cold, fast transistors when hot at the low supply, and the passives against the transistors
at both temperature ends.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_rc_low_cold
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_rc_low_hot
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ff_rc_high_cold
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_rc_high_hot
     - ff
     - 1.98 V
     - 125 C
     - high

The crossings are corners of records/records.toml, which holds the sign-off configuration and is
kept outside signoff/, so CI does not run them. `make crossings` runs the shortest bench of each
block once at every crossing with `signoff sim`. The runs below were made on 2026-12-23 into
build/records/crossings/BENCH. The startup, stability, psrr, integ_null and comparator benches
hold the integrator and were run again after its op-amp was resized (design notes, section 1.28),
and their figures are from that run; the exc and demod benches do not hold it. sam_ca was simulated from its
extracted layout (capacitance only) and every other cell from its schematic with the estimated
wire loads.

2 Results
=========

Each figure is the worst of the six crossings, with the crossing that gave it. The limits are the
specification's, and the project's own rows where the specification gives none.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - Worst, crossing
     - Range over the crossings
     - Status
   * - startup
     - bias_startup
     - at most 16 us
     - 0.374 us, ss_rc_low_cold
     - 0.244 to 0.374 us
     - met
   * - stability
     - ca_phase_margin
     - at least 55 degrees
     - 56.4 degrees, ss_rc_low_cold
     - 56.4 to 76.2 degrees
     - met
   * - stability
     - integrator_phase_margin
     - at least 55 degrees
     - 70.6 degrees, ss_rc_low_cold
     - 70.6 to 78.9 degrees
     - met
   * - psrr
     - ca_psrr at 500 kHz
     - at least 20 dB
     - 25.6 dB, ss_rc_low_hot
     - 25.6 to 38.7 dB
     - met
   * - exc
     - arm_skew
     - at most 0.5 ns
     - 0.126 ns, ss_rc_low_hot
     - 0.02 to 0.126 ns
     - met
   * - exc
     - cal_pair_skew
     - at most 0.5 ns
     - 0.12 ns, ff_hot_low_supply
     - 0.06 to 0.12 ns
     - met
   * - demod
     - demod_ron
     - at most 2000 ohm
     - 1295 ohm, ss_cold and ss_rc_low_cold
     - 325 to 1295 ohm
     - met
   * - comparator
     - comparator_trip
     - within 0.1 mV
     - 0.0107 mV, ss_rc_low_hot
     - 0.0019 to 0.0107 mV
     - met
   * - integ_null
     - integrator_null
     - within 0.05 mV, held at tt
     - -0.399 mV, ff_rc_high_hot
     - -0.399 to -0.002 mV
     - outside, expected

The charge amplifier's margin is lowest where the transistors are slow and the compensation
capacitor and resistor are low, because the crossover rises with the smaller Cc. It keeps 1.4
degrees over the limit there, and 65.1 degrees at slow_cold (section 1.26 of the design notes).

The integrator_null row is held at tt only. Its figure is the difference between the integrated
null of the calibration and the lossy output in operation, for ca_out 3 mV off vcm. At tt
Rint Cint equals the 16 us trial, and the two agree. At any other corner they differ by the
budgeted term (1 - Rint Cint / T) on the input and on the op-amp offset, and at ff_rc_high_hot
the integrated value is 0.839 of the lossy one (2.08 mV against 2.48 mV). The crossing shows no
fault of the block. The term's share of the residual offset is treated in the design notes,
section 2.

No block stopped working at a crossing. The comparator decided a 0.1 mV input within 58 ns at
every crossing (ss_rc_low_hot the slowest), and the bias started within 0.37 us.
