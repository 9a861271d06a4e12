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

.PHONY: all netlist rtl logic test pytest signoff transfer clean
.DELETE_ON_ERROR:

all: netlist rtl logic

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
# Calibration logic
# ------------------------------------------------------------------
# sam_ctrl.vvp is what the channel benches load through d_cosim
rtl: build/rtl/sam_ctrl.vvp

logic: build/rtl/tb_sam_ctrl.vvp
	$(VVP) -n $< | tee build/rtl/tb_sam_ctrl.log
	! grep -q FAIL build/rtl/tb_sam_ctrl.log

build/rtl/sam_ctrl.vvp: rtl/sam_ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s sam_ctrl -o $@ $<

build/rtl/tb_sam_ctrl.vvp: rtl/sam_ctrl.sv rtl/tb_sam_ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s tb_sam_ctrl -o $@ $^

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
test: pytest logic signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# ------------------------------------------------------------------
# Main job: calibrate and convert five values of x at typical
# ------------------------------------------------------------------
transfer: netlist rtl
	signoff sim signoff/samsync.toml transfer --corner tt | tee build/transfer.log
	$(PYTHON) scripts/plot_transfer.py build/signoff/samsync.sim.transfer/spec/transfer/tt doc/transfer.png

clean:
	rm -rf build
