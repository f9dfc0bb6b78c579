# ==========================================================================================
# Makefile : netlists, benches, tests and sign-off of ringclock
# ==========================================================================================

PYTHON ?= python3
CORNER ?= tt
WIRES  ?= 1

.PHONY: all netlist lock test pytest signoff clean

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
