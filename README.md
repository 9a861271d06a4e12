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

RESULTS_TABLE

## 3 Tools

The project needs ngspice 45 with its ivlng support (d_cosim), xschem, Icarus Verilog, GNU make,
Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. The SKY130
kit is read from `$PDK_ROOT/$PDK`. `signoff run` judges every figure against the specification;
the last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items, signoff/pending.

## 4 Use

On a fresh machine two commands do all the set-up.

| command | what it does |
|---|---|
| `make transfer` | builds the netlists and the logic, runs the whole channel at typical (calibration from reset release, then x = −1, −0.5, 0, 0.5, 1), prints the table and writes doc/transfer.png against the least-squares line |
| `make test` | what CI runs: pytest, the logic's Icarus bench, then `signoff run` on each configuration in signoff/ |

Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` into build/xschem/. The
channel top is hand-written SPICE (spice/samsync.spice), the logic is rtl/sam_ctrl.sv, and the
benches are plain ngspice decks in benches/. While designing, `signoff sim signoff/samsync.toml
BENCH --corner tt` runs one bench at one corner.

## 5 Simulation cost

SIM_COST

## 6 Open items

Every figure not met yet, and every row, cell and fault of the specification not built yet,
stands in signoff/pending with its reason and, where it was measured, its figure. CI prints
that list at the end of every run.
