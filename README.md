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

### 2.1 Specification rows

The datasheet, doc/datasheet.rst, gives every row with its least, typical and greatest figure over
the corners, the source of each figure, the main curves, the timing and the channel model's
parameters. The table below is the summary.

Every figure below is from the CI run of commit 1ff2554 on a clean clone (section 5), that is one
`signoff run` of each configuration; the commits after it changed documents only. The charge
amplifier sam_ca is simulated from its extracted layout (capacitance only), and every other cell
from its schematic with estimated wire loads; the source column says which. The worst corner is
given; corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V,
125 C). Mismatch rows take five fixed seeds at each corner. The integrator op-amp and the
comparator were resized for offset in this release (design notes, sections 1.46 and 1.47), which
changed the residual offsets of every seed, and the ripple bench now reads a settled shift at a
2 ns step ceiling (design notes, section 1.48).

| row | limit | figure, worst corner | bench | source | status |
|---|---|---|---|---|---|
| function_typical, five-point nonlinearity | ≤ 1.0 % FS | 0.034 % FS, tt | transfer | extracted sam_ca | met |
| function, offset on nominal devices | ±0.4 % FS | −0.072 % FS, fast_hot (−0.072 to −0.014) | channel | extracted sam_ca | met |
| nonlinearity, seven points | ≤ 1.0 % FS | 0.104 % FS, slow_cold (0.020 to 0.104) | linearity | extracted sam_ca | met |
| residual_offset, 5 seeds a corner | ±0.4 % FS | −0.112 % FS, tt sample 1 (−0.112 to 0.101) | channel | extracted sam_ca | met |
| offset before trim, measured (printed) | none | −0.35 to +0.55 % FS | channel | extracted sam_ca | stretch |
| supply_ripple_shift | ±0.2 % FS | −0.065 % FS at x = 0, slow_cold (−0.065 to −0.023) | ripple | extracted sam_ca | met |
| ca_psrr at 500 kHz, in the channel | ≥ 20 dB | 31.7 dB, slow_cold | psrr | extracted sam_ca | met |
| ca_psrr at 500 kHz, sam_ca alone (samsync_ca) | ≥ 20 dB | 31.7 dB, slow_cold | psrr | extracted sam_ca | met |
| ca_phase_margin | ≥ 55° | 65.1°, slow_cold | stability | extracted sam_ca | met |
| integrator_phase_margin | ≥ 55° | 61.5°, fast_hot | stability | schematic | met |
| calibration_time | ≤ 150 µs | 129.6 µs, fast_hot | channel | extracted sam_ca | met |
| supply_power | ≤ 1.0 mW | 0.798 mW, tt | channel | extracted sam_ca | met |
| bias_startup | ≤ 16 µs | 0.31 µs, slow_cold | startup | extracted sam_ca | met |
| resolution (estimate from .noise) | ≤ 10 fF rms | 0.14 fF rms, slow_cold | noise | extracted sam_ca | stretch, met |
| residual_offset_stretch | ±0.2 % FS | −0.112 % FS, tt sample 1 | channel | extracted sam_ca | stretch, met |
| logic_reset | 0 outputs | 0 | logic (Icarus) | RTL | met |
| model_agreement, model at x = 0.5 against transistors | ≤ 0.5 % FS | 0.143 % FS, slow_cold (0.064 to 0.143) | model | model and extracted sam_ca | met |
| model_nonlinearity, 41 points on the model | ≤ 1.0 % FS | 0.102 % FS, slow_cold (0.040 to 0.102) | model_sweep | model | met |
| logic_bench, Verilator around the model | 0 failures | 0 of 1794 checks | logic (Verilator) | RTL and model | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, ≥ 0 ns, ≥ 0 ns | 0, 45.56 ns (ss), 0.097 ns (ff) | flow | routed layout | met |
| demod_ron (own row) | ≤ 2000 Ω | 1295 Ω, slow_cold | demod | schematic | met |
| arm_skew (own row) | ≤ 0.5 ns | 0.081 ns, fast_hot | exc | schematic | met |
| cal_pair_skew (own row) | ≤ 0.5 ns | 0.080 ns, fast_hot | exc | schematic | met |
| comparator_trip (own row) | ±0.1 mV | 0.0039 mV, fast_hot | comparator | schematic | met |
| integrator_null (own row, tt) | ±0.05 mV | 0.0152 mV, tt | integ_null | schematic | met |
| opamp_ringing (own row), 5 seeds a corner | 0 states | 0 in all 15 samples | opamp_ringing | extracted sam_ca | met |

The residual_offset_stretch row is met on these 15 CI samples, but the 30-seed record at slow_cold
puts 2 of 30 seeds outside ±0.2 % FS (section 2.3), so it stays in signoff/pending.

The offset before trim is measured in each run from the residues of the first two trials,
converted with the integrator's time constant and the full scale fitted in the same run.

The main job, `make transfer`, calibrates to code 31 at tt and gives the five outputs
below (OUT − VCM, from the transfer bench of the CI run). doc/transfer.png plots them against the
least-squares line and the ideal line of the nominal chain.

| x | −1 | −0.5 | 0 | 0.5 | 1 |
|---|---|---|---|---|---|
| OUT − VCM (mV) | −410.17 | −205.29 | −0.08 | 205.16 | 410.15 |

![transfer at tt](doc/transfer.png)

### 2.2 Drawn core

sam_ca is drawn by layout/sam_ca.tcl: the op-amp with a common-centroid, interdigitated input
pair between dummies in a guard ring, the eight Cf units and the 6-bit trim array in one MIM array
with dummies around it, Rf and the reset resistor as high-resistance poly serpentines, the reset
switch, and the plate drivers with their RC-filtered supply. The table gives the checks of the
CI run.

| check | result |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation |
| LVS (netgen) | 211 devices and 18 ports match |
| area | 76,943 µm² (315.6 µm × 243.8 µm) |
| extracted wiring | 3,252 fF in all, of which 453 fF lies between ca_out and sens beside the 10 pF of Cf |
| faults | a Cf of 1 pF in the schematic and one finger of the input pair on the wrong drain, both caught by LVS |

The extraction lowered the charge amplifier's phase margin at slow_cold from 69° to 52.7° in the
first drawing; the design notes (section 1.26) give the three attempts that brought it back to
65.1°.

![sam_ca layout](doc/sam_ca_layout.png)

### 2.3 Records

The runs too long for CI (section 4) were each run once. doc/crossings.rst gives the shortest
bench of every block at six crossings of process, supply, temperature and passives, where every
row of the block benches holds. doc/records.rst gives the trim-step sweep, the comparator under
200 mismatch samples (sigma 0.0726 mV at slow_cold), the long-window check of the fitted levels
(35 us fits within 0.040 % FS of 7 tau means), the residual offset over 30 seeds at slow_cold
(sigma 0.114 % FS, worst -0.323 % FS, 3 sigma 0.343 % FS beside the budget's 0.283 % FS) with
the integrator op-amp's share, the ripple shift at two step ceilings and over long windows
(-0.0648 and -0.0651 % FS at 2 and 1 ns, slow_cold) with the share of each supply path, and the
model's 41-point sweep and offset sweep at the three corners. The model runs these sweeps in every CI run, because the model takes milliseconds.
It also gives the channel bench with long and short settling windows and with two step ceilings
at the three corners, which the CI cost of section 5 rests on, and the search for an integrator
oscillation with mismatch drawn in the comparator's neighbours (`make comparator-ringing`, 40
samples at slow_cold, no oscillation).

### 2.4 Op-amp

Both op-amp instances are sam_opamp, a symmetrical OTA with a B = 2.7 mirror and a class-AB
push-pull inverter second stage without the cascodes that the specification names. Three
schematic attempts to add them failed the output-swing rule at the hot corners, because the
quiescent current follows the constant-gm bias and two output devices in series cannot stay
saturated at each instance's output extremes there (design notes, section 1.40). The cascoded
stage stands in signoff/pending as an unbuilt part of the specification. The datasheet (section
2.1) shows the op-amp's schematic, drawn in signal flow, and its section 5.2 gives each instance's
current, gain over its output range, crossover, margin, slew rate and offset.

The row opamp_ringing of the project's own kicks both op-amps, through their outputs and the
supply, in every state that they run in, with five fixed-seed mismatch samples at every corner,
and counts the states that have not decayed by 20 dB after 1 us. It reads 0 in every sample. An
integrator oscillation near 31 MHz, once seen in mismatch draws of the comparator bench, was not
reproduced by any search (design notes, section 1.39).

### 2.5 Calibration logic through the stock flow

sam_ctrl is synthesised, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow. The
flow repairs timing against two libraries, ss at 1.60 V and −40 °C and ff at 1.95 V and −40 °C,
because at 1.60 V the cells are slower cold than at 100 °C. The routed block is then timed with
each library alone and a 5 % derate. It holds 27 registers in 168 cells with taps and buffers, on
a 63.5 µm × 63.5 µm die at 45 % utilisation. The table gives the figures of `signoff sim
signoff/samsync.toml flow` on this tree, from the routed layout with the flow's extracted wiring.

| row | limit | figure, worst library | status |
|---|---|---|---|
| flow_violations | 0 | 0 detailed-route violations | met |
| flow_setup_slack | ≥ 0 ns | 45.56 ns, ss | met |
| flow_hold_slack | ≥ 0 ns | 0.097 ns, ff | met |

The setup figure is set by the outputs, each of which must settle within 50 ns of the clock edge
that launches it. The hold figure sits just under the flow's hold repair margin of 0.1 ns, on the
shortest register loops.

![sam_ctrl layout](doc/sam_ctrl_layout.png)

## 3 Tools

The project needs ngspice 45 with its ivlng support (d_cosim), xschem, Magic, Netgen and KLayout,
Icarus Verilog, Verilator 5 with --timing, GNU make and GNU time, Python 3 with the packages of
requirements.txt (numpy, scipy, matplotlib and pytest), OpenROAD and Yosys with the stock OpenROAD
flow at `$FLOW_HOME`, and the sign-off command `signoff`. The schematic picture of the datasheet
also needs rsvg-convert (Debian's librsvg2-bin). The SKY130 kit is read from `$PDK_ROOT/$PDK`. `signoff run` judges
every figure against the specification; the last line of its output is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, signoff/pending.

## 4 Use

On a fresh machine two commands do all the set-up. Every target that runs a Python script first
installs the packages of requirements.txt with the Python on the PATH, so both commands work in a
new virtual environment.

| command | what it does |
|---|---|
| `make transfer` | builds the netlists, the layout and the logic, runs the whole channel at typical (calibration from reset release, then x = −1, −0.5, 0, 0.5, 1), prints the table and writes doc/transfer.png against the least-squares line |
| `make test` | what CI runs: pytest, the logic's benches (`make logic-check`), then `signoff run` on each configuration in signoff/ |

Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` into build/xschem/. The
charge amplifier sam_ca is drawn by the Magic script layout/sam_ca.tcl, which `make layout` runs
into build/layout/. The channel top is hand-written SPICE (spice/samsync.spice), the logic is
rtl/sam_ctrl.sv, and the benches are plain ngspice decks in benches/. While designing, `signoff sim
signoff/samsync.toml BENCH --corner tt` runs one bench at one corner. The benches cosim and
opamp_offset hold no row of the specification, so `signoff run` does not run them; they are design
aids for `signoff sim` (opamp_offset with `--samples 300`), and so is opamp, which prints each
op-amp cell's supply current, its least open-loop gain over its output range and the integrator's
slew rate. `make doc/sam_opamp_schematic.png` draws the op-amp's schematic for the datasheet.

The logic is tested alone in Icarus (rtl/tb_sam_ctrl.sv) and around the real-number model of the
channel, rtl/sam_channel.sv, in Verilator (rtl/tb_logic.sv). `make logic` runs both and prints
their figures for the sign-off bench logic even when checks fail, while `make logic-check` fails
on any failed check.

Two configurations are signed off. signoff/samsync.toml holds the whole channel, with sam_ca from
its extracted layout and every other cell from its schematic. signoff/samsync_ca.toml holds the
drawn core alone: DRC, LVS and extraction of sam_ca, its faults, and ca_psrr with sam_ca in the
bench between its real loads.

`make flow` runs the logic through the stock flow at $FLOW_HOME, with flow/config.mk and
flow/sam_ctrl.sdc, into build/flow/ on two threads. It then times the routed block with the slow
and the fast library in turn, and its last three lines are the route violations and the worst
setup and hold slack, which the bench flow of signoff/samsync.toml judges. A run takes about
1.5 minutes. `make doc/sam_ctrl_layout.png` draws the routed block.

The channel model is rtl/sam_channel.sv. scripts/model_bench.py serves two benches at each
corner: model runs the block runs, one calibrated transistor run and the model under Verilator in
the same timeline, and model_sweep runs the block runs and the model's own sweeps with no
transistor channel (datasheet, section 9). `make plots` makes the datasheet's curves from runs at tt (about 20 CPU-minutes), and
`make datasheet-tables RUN="..."` writes the datasheet's characteristics and model tables from the
values of a whole `signoff run` in build/signoff.

The runs too long for CI are Makefile targets, each run once and recorded.

| command | what it runs | record |
|---|---|---|
| `make crossings` | the shortest bench of each block at six crossings of process, supply, temperature and passives | doc/crossings.rst |
| `make long-windows` | the linearity steps held for 8.5 Rint Cint at slow_cold | doc/records.rst |
| `make trim-step` | a bench capacitor stepped by 0.1 LSB across the MSB and bit-4 thresholds | doc/records.rst |
| `make residual-seeds` | the channel bench at slow_cold with 30 fixed-seed mismatch samples | doc/records.rst |
| `make comparator-mismatch` | the comparator with its real neighbours, 200 fixed-seed samples | doc/records.rst |
| `make comparator-ringing` | the comparator bench with mismatch in its neighbours too, 40 samples at slow_cold | doc/records.rst |
| `make residual-shares` | the channel bench at slow_cold with the integrator cell's or its op-amp's mismatch switched off, 10 seeds each | doc/records.rst |
| `make ripple-convergence` | the ripple bench at slow_cold at 2 ns and 1 ns step ceilings and 10 ns settings, and the long-window deck | doc/records.rst |
| `make ripple-paths` | the ripple bench at slow_cold with sam_exc, sam_vcm or sam_integ on a supply without ripple | doc/records.rst |

## 5 Simulation cost

`.ci/run` on a clean clone of commit 1ff2554 with an empty HOME passed (samsync SIGNOFF PASS,
24 of 24 rows and 3 faults; samsync_ca SIGNOFF PASS) in 114.1 minutes on 8 cores and 665
CPU-minutes (39,878 s of user and system time of all its processes, read with GNU time), with
the machine otherwise idle but for one 72 s bench run during its fault phase. That is over the plan's 200 CPU-minutes, and ci_cpu_budget stays in
signoff/pending. This machine ran slower than the one of the earlier records: the ripple deck at
slow_cold took 319,212 time points in this run, the same count as its run of commit f8c83e5 with
the same cells (doc/records.rst, section 8), but about 3,200 CPU-s against 1,068 (3,464 s from deck to output, at the 0.93 CPU-s a second read
with ps while it ran). Scaled by that
factor of 3.0, the run would take about 220 CPU-minutes on the earlier machine, against 202 for
commit 5f1036e and 180 to 204 for commit 1655d17 there; that scaling is an estimate from one deck,
not a run. The ripple deck's 2 ns step ceiling, which its settled figure needs (design notes,
section 1.48), adds cost in this release. Against their times in the CI run of commit 1655d17,
the exc and startup benches, whose cells did not change, take about 2 times as long here, and the
channel, linearity and transfer decks 2.7 to 3 times. The channel deck at tt, run alone for
commit 5f1036e and for commit 73be5a8 side by side on this machine after the CI run (`signoff sim
signoff/samsync.toml channel --corner tt --samples 0`), took 726 and 725 CPU-s, so the resized
integrator op-amp and comparator add no cost to it, and the rise over the earlier records is the
machine's and the ripple deck's.

The table gives each bench's runs in this run, with the time from each run's deck to its last
output. Each simulation is one thread, but the model bench runs two at once and up to eight
benches ran together on the 8 cores, so these times are upper bounds on each run's CPU time and
add up to more than the whole run's CPU time. The fault phase took a further 806 s of wall time
and samsync_ca under a minute.

| bench | runs | time, s | time a run, s |
|---|---|---|---|
| channel | 18 | 15226 | 846 |
| ripple | 3 | 10290 | 3430 |
| linearity | 3 | 4557 | 1519 |
| model | 3 | 3448 | 1149 |
| model_sweep | 3 | 1999 | 666 |
| transfer | 1 | 1090 | 1090 |
| opamp_ringing | 15 | 817 | 54 |
| startup | 3 | 311 | 104 |
| exc | 3 | 210 | 70 |
| flow | 1 | 194 | 194 |
| integ_null | 1 | 146 | 146 |
| comparator | 3 | 127 | 42 |
| stability | 3 | 66 | 22 |
| psrr | 3 | 37 | 12 |
| noise | 3 | 18 | 6 |
| demod | 3 | 2 | 1 |
| logic | 1 | 1 | 1 |

The channel may leave reset as soon as VDD is within its range. The logic holds VCM_CA to VCM
through reset and for the 20 µs wait after release (signal settle), and the startup bench shows
VCM_CA within 0.01 mV of its final value 20 µs after a supply step at every corner.

## 6 Open items

Every figure not met yet, and every row, cell and fault of the specification not built yet,
stands in signoff/pending with its reason and, where it was measured, its figure. CI prints
that list at the end of every run.
