# ==========================================================================================
# Makefile : netlists, benches, tests and sign-off of ringclock
# ==========================================================================================

PYTHON ?= python3
CORNER ?= tt
WIRES  ?= 1

RESULTS = doc/results

.PHONY: all netlist lock lock-full ring-restart blocks test pytest signoff clean

all: netlist lock

# ------------------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------------------

netlist:
	$(PYTHON) -m ringclock.netlist

# ------------------------------------------------------------------------------------------
# Typical-corner lock
# ------------------------------------------------------------------------------------------

lock: netlist
	$(PYTHON) benches/loop.py --corner $(CORNER)

# Whole-transistor settling run, hours of CPU
lock-full: netlist
	mkdir -p $(RESULTS)
	$(PYTHON) benches/loop.py --corner tt --full --settle-ns 700 2>&1 | tee $(RESULTS)/lock-full-tt.txt

# ------------------------------------------------------------------------------------------
# Block benches outside CI, results recorded whether they pass or fail
# ------------------------------------------------------------------------------------------

BLOCK_BENCHES = ring startup regulator pump dividers

ring-restart: netlist
	mkdir -p $(RESULTS)
	$(PYTHON) benches/ring_restart.py --corner tt 2>&1 | tee $(RESULTS)/ring-restart-tt.txt

blocks: netlist
	mkdir -p $(RESULTS)
	for bench in $(BLOCK_BENCHES); do \
	  $(PYTHON) benches/$$bench.py --corner $(CORNER) > $(RESULTS)/$$bench-$(CORNER).txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/$$bench-$(CORNER).txt; \
	done

# ------------------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------------------

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/ringclock.toml

test: netlist pytest signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build runs
