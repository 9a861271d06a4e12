# ------------------------------------------------------------------
# Makefile    netlists, logic, benches and tests of samsync
# ------------------------------------------------------------------
SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON     ?= python3
XSCHEM     ?= xschem
IVERILOG   ?= iverilog
VVP        ?= vvp
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS      := $(basename $(notdir $(wildcard xschem/sam_*.sch)))
NETLISTS   := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl logic logic-check layout flow test pytest signoff transfer clean records crossings \
        long-windows trim-step residual-seeds comparator-mismatch comparator-ringing plots datasheet-tables
.DELETE_ON_ERROR:

all: netlist rtl logic-check

# ------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------
# xschem exits 10 on success and writes no parameters on a top-level
# .subckt line, so the cell's block is cut out of its output and the
# symbol's template defaults are appended to the .subckt line.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	rm -f build/xschem/raw/$*.spice
	-$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem/raw $< > build/xschem/raw/$*.log 2>&1
	! grep -q 'IS MISSING' build/xschem/raw/$*.spice
	params=$$(tr '\n' ' ' < xschem/$*.sym | sed -n 's/.*template="\([^"]*\)".*/\1/p' | tr ' ' '\n' \
	    | { grep '=' || true; } | { grep -v '^name=' || true; } | tr '\n' ' '); \
	awk -v cell=$* -v params="$$params" \
	    'tolower($$1) == ".subckt" && $$2 == cell { keep = 1; print $$0 (params == "" ? "" : " " params); next } \
	     keep { print } keep && tolower($$1) == ".ends" { exit }' build/xschem/raw/$*.spice > $@
	grep -q '^\.ends' $@

# ------------------------------------------------------------------
# Drawn charge amplifier
# ------------------------------------------------------------------
MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= $(PYTHON)

layout: build/layout/sam_ca.gds

build/layout/sam_ca.gds: layout/sam_ca.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/sam_ca.log 2>&1
	test -s $@

doc/sam_ca_layout.png: build/layout/sam_ca.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# ------------------------------------------------------------------
# Calibration logic
# ------------------------------------------------------------------
VERILATOR  ?= verilator
VFLAGS     := --binary --timing --no-sched-zero-delay -j 2 \
              -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1"
LOGIC_LOGS := build/rtl/tb_sam_ctrl.log build/rtl/tb_logic.log

# sam_ctrl.vvp is what the channel benches load through d_cosim
rtl: build/rtl/sam_ctrl.vvp

# logic prints the figures for signoff whatever the checks find, so that a
# planted fault shows as a figure; logic-check fails on any FAIL.
logic: build/rtl/tb_sam_ctrl.vvp build/rtl/tb_logic/Vtb_logic
	timeout 600 $(VVP) -n build/rtl/tb_sam_ctrl.vvp | tee build/rtl/tb_sam_ctrl.log
	timeout 600 build/rtl/tb_logic/Vtb_logic | tee build/rtl/tb_logic.log
	grep -Eq '^reset_unknowns = [0-9]+$$' build/rtl/tb_sam_ctrl.log \
	    || { echo "logic: the Icarus bench printed no reset_unknowns"; exit 1; }
	grep -Eq '^bench_failures = [0-9]+$$' build/rtl/tb_logic.log \
	    || { echo "logic: the Verilator bench printed no bench_failures"; exit 1; }

logic-check: logic
	! grep -q FAIL $(LOGIC_LOGS)
	grep -qx 'reset_unknowns = 0' build/rtl/tb_sam_ctrl.log
	grep -qx 'bench_failures = 0' build/rtl/tb_logic.log

build/rtl/sam_ctrl.vvp: rtl/sam_ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s sam_ctrl -o $@ $<

build/rtl/tb_sam_ctrl.vvp: rtl/sam_ctrl.sv rtl/tb_sam_ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s tb_sam_ctrl -o $@ $^

# Verilator skips an unchanged model and leaves the binary's time alone,
# so the binary is touched to keep make from rebuilding it every run.
build/rtl/tb_logic/Vtb_logic: rtl/tb_logic.sv rtl/sam_ctrl.sv rtl/sam_channel.sv
	@mkdir -p build/rtl
	$(VERILATOR) $(VFLAGS) --Mdir build/rtl/tb_logic --top-module tb_logic $^ \
	    > build/rtl/tb_logic.build.log 2>&1 || { cat build/rtl/tb_logic.build.log; exit 1; }
	touch $@

# ------------------------------------------------------------------
# Calibration logic through the stock flow
# ------------------------------------------------------------------
# The script prints the route violations and the worst slacks of both
# library corners as its last three lines.
FLOW_GDS   := build/flow/results/sky130hd/sam_ctrl/base/6_final.gds

flow:
	scripts/flow.sh

$(FLOW_GDS): rtl/sam_ctrl.sv flow/config.mk flow/sam_ctrl.sdc scripts/flow.sh
	scripts/flow.sh

doc/sam_ctrl_layout.png: $(FLOW_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py --width 760 --no-upper $< $@

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
test: pytest logic-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# ------------------------------------------------------------------
# Main job: calibrate and convert five values of x at typical
# ------------------------------------------------------------------
transfer: netlist rtl layout
	signoff sim signoff/samsync.toml transfer --corner tt | tee build/transfer.log
	$(PYTHON) scripts/plot_transfer.py build/signoff/samsync.sim.transfer/spec/transfer/tt doc/transfer.png

# ------------------------------------------------------------------
# Datasheet curves at typical
# ------------------------------------------------------------------
PLOT       := $(PYTHON) scripts/plot_datasheet.py
MODEL_RUN  := build/plots/model/spec/model/tt

plots: netlist rtl layout
	@mkdir -p build/plots
	signoff sim signoff/samsync_ca.toml psrr --corner tt -j 1 --out build/plots/psrr_ca \
	    | tee build/plots/psrr_ca.log
	signoff sim signoff/samsync.toml stability --corner tt -j 1 --out build/plots/stability \
	    | tee build/plots/stability.log
	signoff sim signoff/samsync.toml channel --corner tt --samples 0 -j 1 --out build/plots/channel \
	    | tee build/plots/channel.log
	signoff sim signoff/samsync.toml model --corner tt -j 1 --out build/plots/model \
	    | tee build/plots/model.log
	$(PLOT) psrr        build/plots/psrr_ca/spec/psrr/tt          doc/psrr_ca.png
	$(PLOT) loop_gain   build/plots/stability/spec/stability/tt   doc/loop_gain.png
	$(PLOT) calibration build/plots/channel/spec/channel/tt       doc/calibration.png
	$(PLOT) linearity   $(MODEL_RUN)/sweep.dat                    doc/linearity_model.png
	$(PLOT) offsets     $(MODEL_RUN)/offsets.dat                  doc/offsets_model.png

# ------------------------------------------------------------------
# Datasheet tables from a whole sign-off run
# ------------------------------------------------------------------
# RUN names the run in the tables, for example the CI run of a commit.
RUN        ?= the signoff run in build/signoff
TABLE      := $(PYTHON) scripts/datasheet_table.py

datasheet-tables:
	$(TABLE) --pair signoff/samsync.toml build/signoff/samsync/spec/values.csv \
	    --pair signoff/samsync_ca.toml build/signoff/samsync_ca/spec/values.csv \
	    --run "$(RUN)" doc/characteristics.rst
	$(TABLE) --model-runs build/signoff/samsync/spec/model --run "$(RUN)" doc/model_parameters.rst

# ------------------------------------------------------------------
# Records, outside CI
# ------------------------------------------------------------------
# Each target runs once and leaves its log in build/records. The results
# are kept in doc/records.rst and doc/crossings.rst with the run that
# made them.
RECORDS    := records/records.toml
CROSSINGS  := ss_cold,ff_hot_low_supply,ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_cold,ff_rc_high_hot
JOBS       ?= 4

records: crossings long-windows trim-step residual-seeds comparator-mismatch comparator-ringing

crossings: netlist rtl layout
	@mkdir -p build/records
	status=0; \
	for bench in startup stability psrr exc demod integ_null comparator; do \
	    signoff sim $(RECORDS) $$bench --corner $(CROSSINGS) -j $(JOBS) \
	        --out build/records/crossings/$$bench | tee build/records/crossings_$$bench.log || status=1; \
	done; \
	exit $$status

long-windows: netlist rtl layout
	@mkdir -p build/records
	signoff sim $(RECORDS) long_windows --corner slow_cold --out build/records/long_windows \
	    | tee build/records/long_windows.log

residual-seeds: netlist rtl layout
	@mkdir -p build/records
	signoff sim signoff/samsync.toml channel --corner slow_cold --samples 30 -j $(JOBS) \
	    --out build/records/residual_seeds | tee build/records/residual_seeds.log

# Bench capacitor in 0.1 LSB steps across the MSB threshold (codes 32 and
# 31 at tt) and the bit-4 threshold (codes 16 and 15), with coarse steps
# that find each threshold
MSB_STEPS  := -8e-15,-7.2e-15,-6.4e-15,-5.6e-15,-4.8e-15,-4e-15,-3.2e-15,-2.4e-15,-1.6e-15,-0.8e-15,0
BIT4_STEPS := 120e-15,128e-15,136e-15,140e-15,144e-15,144.8e-15,145.6e-15,146.4e-15,147.2e-15,148e-15,152e-15,156e-15

trim-step: netlist rtl layout
	@mkdir -p build/records
	signoff sim $(RECORDS) trim_step --corner tt --at cstep=$(MSB_STEPS),$(BIT4_STEPS) -j $(JOBS) \
	    --out build/records/trim_step | tee build/records/trim_step.log

comparator-mismatch: netlist
	@mkdir -p build/records
	signoff sim records/comparator.toml comparator --corner slow_cold --samples 200 -j $(JOBS) \
	    --out build/records/comparator_mismatch | tee build/records/comparator_mismatch.log

# The comparator bench's own sequence, with mismatch drawn in the integrator,
# bias and vcm as well. ring_pp_uv shows any oscillation in the lossy state.
comparator-ringing: netlist
	@mkdir -p build/records
	signoff sim records/comparator.toml comparator --corner slow_cold --samples 40 -j $(JOBS) \
	    --at neighbours_mismatch=1 --out build/records/comparator_ringing | tee build/records/comparator_ringing.log

clean:
	rm -rf build
