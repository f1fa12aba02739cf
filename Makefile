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

test: ctrl
	$(PYTHON) -m pytest -q tests

# Every configuration starts at once, from the committed starting state of the benches
# (bench/steady.inc, whose input digest the tests check). The converter's configuration takes
# longest; signoff/crossings.toml runs beside it at the lowest priority, so that it takes cores
# only as the converter's runs free them, and signoff/blocks.toml runs beside both. bash's time
# gives each configuration's CPU time: signoff's own and that of every simulation it waits for.
LONG_CONFIG := signoff/halver.toml
LOW_CONFIGS := signoff/crossings.toml
SHORT_CONFIGS := $(filter-out $(LONG_CONFIG) $(LOW_CONFIGS),$(CONFIGS))

signoff: SHELL := /bin/bash
signoff: ctrl
	@mkdir -p build/logs; rm -f build/logs/*.status build/logs/*.cpu; status=0; started=$$SECONDS; \
	TIMEFORMAT='%U %S %R'; \
	for config in $(SHORT_CONFIGS) $(LOW_CONFIGS); do \
	  name=$$(basename $$config .toml); nice=0; \
	  case " $(LOW_CONFIGS) " in *" $$config "*) nice=19;; esac; \
	  ( { time nice -n $$nice signoff run $$config > build/logs/$$name.log 2>&1; \
	      echo $$? > build/logs/$$name.status; } 2> build/logs/$$name.cpu ) & \
	done; \
	name=$$(basename $(LONG_CONFIG) .toml); \
	echo "== signoff run $(LONG_CONFIG)"; \
	{ time signoff run $(LONG_CONFIG) 2>&1; } 2> build/logs/$$name.cpu || status=1; \
	wait; \
	for config in $(SHORT_CONFIGS) $(LOW_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log 2>/dev/null || echo "not run"; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== CPU minutes of the sign-off (user + system, every simulation included)"; \
	total=0; \
	for config in $(LONG_CONFIG) $(SHORT_CONFIGS) $(LOW_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if read user system wall < build/logs/$$name.cpu 2>/dev/null && [ -n "$$wall" ]; then \
	    cpu=$$(echo "$$user $$system" | awk '{printf "%.1f", ($$1 + $$2) / 60}'); \
	    total=$$(echo "$$total $$cpu" | awk '{printf "%.1f", $$1 + $$2}'); \
	    echo "$$config: $$cpu CPU minutes in $$(echo $$wall | awk '{printf "%.1f", $$1 / 60}') minutes"; \
	  else \
	    echo "$$config: no CPU time was recorded"; status=1; \
	  fi; \
	done; \
	echo "all configurations: $$total CPU minutes; the sign-off took $$(( (SECONDS - started) / 60 )) minutes"; \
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
