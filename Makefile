# halver build and checks
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out signoff/halver.limits.toml signoff/corners.toml,$(CONFIGS))

.PHONY: all ctrl steady tables test signoff review drawn clean

all: ctrl layout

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

# The converter's configuration takes longest and starts once the starting state of its
# benches is built. signoff/crossings.toml reads the same starting state and runs beside it at
# the lowest priority, so that it takes cores only as the converter's runs free them and does not
# lengthen the run; the other configurations run beside both from the start.
LONG_CONFIG := signoff/halver.toml
STEADY_CONFIGS := signoff/crossings.toml
SHORT_CONFIGS := $(filter-out $(LONG_CONFIG) $(STEADY_CONFIGS),$(CONFIGS))

signoff: ctrl
	@mkdir -p build/logs; rm -f build/logs/*.status; status=0; \
	for config in $(SHORT_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	if $(MAKE) --no-print-directory steady > build/logs/steady.log 2>&1; then \
	  for config in $(STEADY_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( nice -n 19 signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	  done; \
	  echo "== signoff run $(LONG_CONFIG)"; signoff run $(LONG_CONFIG) || status=1; \
	else \
	  cat build/logs/steady.log; echo "== $(LONG_CONFIG) $(STEADY_CONFIGS) not run: the warm-up for their starting state failed"; status=1; \
	fi; \
	wait; \
	for config in $(SHORT_CONFIGS) $(STEADY_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log 2>/dev/null || echo "not run"; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# the design review's converter runs, too long for CI (18 runs of 2 to 15 minutes each); results in doc/design_review.rst
review: ctrl
	signoff run review/review.toml

# the core's drawn checks (DRC, LVS, extraction) and its bench on the extraction, outside CI
# Magic warns that an open-file limit above 1024 can upset Tcl 8, so the limit is lowered here.
drawn: layout
	ulimit -n 1024 && signoff run review/core.toml

clean:
	rm -rf build netlist/halver_ctrl.spice
