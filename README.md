# samsync

samsync is a self-calibrating readout channel for a differential capacitive MEMS sensor on
SKY130 at 1.8 V. On-chip drivers excite the sensor's two arms in antiphase with a 0-to-VDD square
wave at 500 kHz, so the output is ratiometric to the supply. A charge amplifier collects the
difference charge, a transmission-gate demodulator commutes its output between the two inputs of a
balanced lossy integrator, and the integrator's DC output is proportional to C1 − C2 with a 10 kHz
bandwidth. At reset release a successive-approximation search, run by the SystemVerilog block
sam_ctrl against a StrongARM comparator, sets a 6-bit MIM trim array so that the output sits at
VCM when the input is balanced.

## 1 Block diagram

```
            exp ──50Ω──┬─ C1 ─┐                 ┌─────────── sam_ca ───────────┐
 clk ─► sam_exc        │      ├── sens ─────────┤ Cf ∥ Rf, trim array, sam_opamp ├─ ca_out ─► sam_demod ─► sam_integ ─┬─► out
            exn ──50Ω──┴─ C2 ─┘        sam_calcap ─┤                              │                                  │
              │ phases, cal drives ───────────────► (10 pF + 10 pF, cal only)                     sam_comp ◄───────┘
 rst_n ─► sam_ctrl (SystemVerilog SAR) ◄─────────────────────────────────────────────────────────── cmp
              └─ trim[5:0], cal, ca_rst, int_rst, strobe, settle, cal_done
 sam_bias (beta multiplier, start-up, enable = rst_n) and sam_vcm (vcm, vcm_ca) feed every block
```

Full scale (FS) is the change of OUT − VCM for C1 − C2 from 0 to 4 pF (x from 0 to +1), measured
in the same run as each figure.

## 2 Results

Every figure below is from the schematic (no layout is drawn yet), taken from one `signoff run
signoff/samsync.toml` of this tree on the machine described in section 5. The worst corner is
given; corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V,
125 C). The linearity figures are from `signoff sim signoff/samsync.toml linearity` of the same
tree, because that bench's run in the whole run stopped on a measure later corrected.

| row | limit | figure, worst corner | bench | source | status |
|---|---|---|---|---|---|
| function_typical, five-point nonlinearity | ≤ 1.0 % FS | 0.33 % FS, tt | transfer | schematic | met |
| function, offset on nominal devices | ±0.4 % FS | 0.18 % FS, slow_cold | channel | schematic | met |
| nonlinearity, seven points | ≤ 1.0 % FS | 1.04 % FS, slow_cold (0.27 tt, 0.18 fast_hot) | linearity | schematic | missed, pending |
| residual_offset, 5 seeds a corner | ±0.4 % FS | 0.33 % FS, slow_cold seed 1 | channel | schematic | met |
| offset before trim (printed) | none | −1.34 to +0.34 % FS | channel | schematic | stretch |
| supply_ripple_shift | ±0.2 % FS | 0.098 % FS, slow_cold | ripple | schematic | met |
| ca_psrr at 500 kHz | ≥ 20 dB | 23.6 dB, slow_cold | psrr | schematic | met |
| ca_phase_margin | ≥ 55° | 58.2°, slow_cold | stability | schematic | met |
| integrator_phase_margin | ≥ 55° | 76.7°, slow_cold | stability | schematic | met |
| calibration_time | ≤ 150 µs | 129.0 µs | channel | schematic | met |
| supply_power | ≤ 1.0 mW | 0.546 mW, tt | channel | schematic | met |
| bias_startup | ≤ 16 µs | 0.24 µs, slow_cold | startup | schematic | met |
| resolution (estimate from .noise) | ≤ 10 fF rms | 0.35 fF rms, slow_cold | noise | schematic | stretch, met |
| residual_offset_stretch | ±0.2 % FS | 0.33 % FS, slow_cold seed 1 | channel | schematic | stretch, missed |
| logic_reset | 0 outputs | 0 | logic (Icarus) | RTL | met |
| model_agreement, model_nonlinearity, logic_bench, flow rows | | not built | | | pending |
| demod_ron (own row) | ≤ 2000 Ω | 1295 Ω, slow_cold | demod | schematic | met |
| comparator_trip (own row) | ±0.1 mV | −0.132 mV, slow_cold | comparator | schematic | missed, pending |
| integrator_null (own row, tt) | ±0.05 mV | −0.007 mV, tt | integ_null | schematic | met |

The main job, `make transfer`, calibrates to code 33 at tt and gives the five outputs below
(OUT − VCM, from the transfer bench of the same run). doc/transfer.png plots them against the
least-squares line and the ideal line of the nominal chain.

| x | −1 | −0.5 | 0 | 0.5 | 1 |
|---|---|---|---|---|---|
| OUT − VCM (mV) | −421.70 | −212.53 | −0.003 | 212.54 | 421.64 |

![transfer at tt](doc/transfer.png)

## 3 Tools

The project needs ngspice 45 with its ivlng support (d_cosim), xschem, Magic, Netgen and KLayout,
Icarus Verilog, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off
command `signoff`. The SKY130 kit is read from `$PDK_ROOT/$PDK`. `signoff run` judges every figure
against the specification; the last line of its output is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending.

## 4 Use

On a fresh machine two commands do all the set-up.

| command | what it does |
|---|---|
| `make transfer` | builds the netlists, the layout and the logic, runs the whole channel at typical (calibration from reset release, then x = −1, −0.5, 0, 0.5, 1), prints the table and writes doc/transfer.png against the least-squares line |
| `make test` | what CI runs: pytest, the logic's Icarus bench, then `signoff run` on each configuration in signoff/ |

Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` into build/xschem/. The
charge amplifier sam_ca is drawn by the Magic script layout/sam_ca.tcl, which `make layout` runs
into build/layout/. The channel top is hand-written SPICE (spice/samsync.spice), the logic is
rtl/sam_ctrl.sv, and the benches are plain ngspice decks in benches/. While designing, `signoff sim
signoff/samsync.toml BENCH --corner tt` runs one bench at one corner. The benches cosim and
opamp_offset hold no row of the specification, so `signoff run` does not run them; they are design
aids for `signoff sim` (opamp_offset with `--samples 300`).

Two configurations are signed off. signoff/samsync.toml holds the whole channel, with sam_ca from
its extracted layout and every other cell from its schematic. signoff/samsync_ca.toml holds the
drawn core alone: DRC, LVS and extraction of sam_ca, its faults, and ca_psrr with sam_ca in the
bench between its real loads.

The runs too long for CI are Makefile targets, each run once and recorded.

| command | what it runs | record |
|---|---|---|
| `make crossings` | the shortest bench of each block at six crossings of process, supply, temperature and passives | doc/crossings.rst |
| `make long-windows` | the linearity steps held for 8.5 Rint Cint at slow_cold | doc/records.rst |
| `make trim-step` | a bench capacitor stepped by 0.1 LSB across the MSB and bit-4 thresholds | doc/records.rst |
| `make residual-seeds` | the channel bench at slow_cold with 30 fixed-seed mismatch samples | doc/records.rst |
| `make comparator-mismatch` | the comparator with its real neighbours, 200 fixed-seed samples | doc/records.rst |

## 5 Simulation cost

The whole `signoff run` took 27.7 minutes on 8 cores and 155 CPU-minutes, fault phase included
(one fault, rerun of the transfer bench in 450 s), and `.ci/run` on a clean clone took 25.9
minutes and 142 CPU-minutes. This is over the plan's 100 CPU-minutes for
the main phase, and stands in signoff/pending. The channel bench simulates 330 µs in about 270
CPU-seconds at tt, so about 0.8 CPU-s per simulated µs with the logic in d_cosim. The CPU
figures were read with the machine shared by other simulations, which inflates them somewhat.

The channel may leave reset as soon as VDD is within its range. The logic holds VCM_CA to VCM
through reset and for the 20 µs wait after release (signal settle), and the startup bench shows
VCM_CA within 0.01 mV of its final value 20 µs after a supply step at every corner.

## 6 Open items

Every figure not met yet, and every row, cell and fault of the specification not built yet,
stands in signoff/pending with its reason and, where it was measured, its figure. CI prints
that list at the end of every run.
