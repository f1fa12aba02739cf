# halver build and checks
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out signoff/halver.limits.toml signoff/corners.toml,$(CONFIGS))

.PHONY: all ctrl steady tables test signoff review clean

all: ctrl steady

# controller: RTL to kit cells, written as SPICE by pin name
ctrl: netlist/halver_ctrl.spice

build/ctrl/halver_ctrl.json: rtl/halver_ctrl.sv rtl/synth.tcl
	mkdir -p build/ctrl
	OUT=$@ TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

netlist/halver_ctrl.spice: build/ctrl/halver_ctrl.json halver/logic_spice.py
	$(PYTHON) -m halver.logic_spice $< $(CELLS_SPICE) $@ --top halver_ctrl --ports "vout gnd clk en ready low fire done run"

# bench starting state, from a warm-up run at typical (committed, generated)
steady: ctrl
	$(PYTHON) -m halver.steady --warm-up bench/steady.inc

# device tables and the switch-width sweep (committed, generated)
tables:
	$(PYTHON) sizing/sweep.py --out sizing/tables

# core layout
.PHONY: layout
layout:
	mkdir -p build/gds
	$(PYTHON) layout/halver_core.py build/gds/halver_core.gds

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# the design review's converter runs, too long for CI (18 runs of 2 to 15 minutes each); results in doc/design_review.rst
review: ctrl
	signoff run review/review.toml

clean:
	rm -rf build netlist/halver_ctrl.spice
