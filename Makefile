# ==========================================================================================
# Makefile : netlists, benches, tests and sign-off of ringclock
# ==========================================================================================

PYTHON ?= python3
CORNER ?= tt
WIRES  ?= 1

RESULTS = doc/results

.PHONY: all netlist model jitter lock lock-full settle-events ring-restart ring-step loop-step steps ring-bands regulator-corners pump-corners crossings corners blocks test pytest signoff ci-record clean

all: netlist model jitter

# ------------------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------------------

netlist:
	$(PYTHON) -m ringclock.netlist

# ------------------------------------------------------------------------------------------
# Typical-corner model and lock
# ------------------------------------------------------------------------------------------

# Ring table, loop cases and lock time, with their log on the terminal
model: netlist
	$(PYTHON) benches/model.py --corner $(CORNER)

# Band search, lock point, kicks and noise at N = 12; the phase-noise plot comes from tt
jitter: netlist
	$(PYTHON) benches/jitter.py --corner $(CORNER) \
	  $(if $(filter tt,$(CORNER)),--plot doc/phase_noise.png)

# The log and the plot of the settling run go to runs/loop/$(CORNER)
lock: netlist
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot --summary

# Whole-transistor settling run, hours of CPU
lock-full: SHELL := /bin/bash
lock-full: netlist
	mkdir -p $(RESULTS)
	set -o pipefail; \
	$(PYTHON) benches/loop.py --corner tt --full --settle-ns 700 --plot 2>&1 \
	  | tee $(RESULTS)/lock-full-tt.txt
	cp runs/loop/tt/lock_full.png doc/lock_transient.png

# Event-following step on the settling deck that make lock leaves in runs/loop/$(CORNER)
settle-events: netlist
	mkdir -p $(RESULTS)
	$(PYTHON) benches/settle_events.py --corner $(CORNER) --fixed \
	  > $(RESULTS)/settle-events-$(CORNER).txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/settle-events-$(CORNER).txt

# ------------------------------------------------------------------------------------------
# Block benches outside CI, results recorded whether they pass or fail
# ------------------------------------------------------------------------------------------

BLOCK_BENCHES = ring startup regulator pump dividers

ring-restart: netlist
	mkdir -p $(RESULTS)
	$(PYTHON) benches/ring_restart.py --corner tt 2>&1 | tee $(RESULTS)/ring-restart-tt.txt

# Every band at the ring bench's step and at half of it, kept whether it passes or not
RING_STEP_CORNERS = tt ff_cold ss_hot

ring-step: netlist
	mkdir -p $(RESULTS)
	for corner in $(RING_STEP_CORNERS); do \
	  $(PYTHON) benches/ring.py --corner $$corner --step-study > $(RESULTS)/step-ring-$$corner.txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/step-ring-$$corner.txt; \
	done

# Loop bench at its steps and at half of them, about 1.5 h of wall time a corner
LOOP_STEP_CORNERS ?= tt ss_hot ff_cold

loop-step: netlist
	mkdir -p $(RESULTS)
	for corner in $(LOOP_STEP_CORNERS); do \
	  $(PYTHON) benches/loop.py --corner $$corner --step-study > $(RESULTS)/step-loop-$$corner.txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/step-loop-$$corner.txt; \
	done

# Step convergence of each kind of deck that CI runs, at the corners where its margins are
# tightest: each printout names the chosen step and the figures at half of it
STEP_CORNERS_model   = tt ff_cold
STEP_CORNERS_jitter  = tt ff_cold
STEP_CORNERS_duty    = tt ss_hot
STEP_CORNERS_startup = tt ss_hot
STEP_BENCHES         = model jitter duty startup

$(addprefix step-,$(STEP_BENCHES)): step-%: netlist
	mkdir -p $(RESULTS)
	for corner in $(STEP_CORNERS_$*); do \
	  /usr/bin/time -f "cpu %U s, wall %e s" $(PYTHON) benches/$*.py --corner $$corner --step-study \
	    > $(RESULTS)/step-$*-$$corner.txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/step-$*-$$corner.txt; \
	done

steps: ring-step $(addprefix step-,$(STEP_BENCHES))

# Band table at one corner, and the tuning plot from tt
ring-bands: netlist
	mkdir -p $(RESULTS)
	$(PYTHON) benches/ring.py --corner $(CORNER) > $(RESULTS)/ring-bands-$(CORNER).txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/ring-bands-$(CORNER).txt
	if [ "$(CORNER)" = tt ]; then cp runs/ring/tt/ring_tuning.png doc/ring_tuning.png; fi

# A block bench at every corner: the regulator on the running ring takes about ten CPU
# minutes a corner, the detector, pump and filter under one
CORNER_BENCHES = regulator pump

$(addsuffix -corners,$(CORNER_BENCHES)): %-corners: netlist
	mkdir -p $(RESULTS)
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  /usr/bin/time -f "cpu %U s, wall %e s" $(PYTHON) benches/$*.py --corner $$corner \
	    > $(RESULTS)/$*-$$corner.txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/$*-$$corner.txt; \
	done

# Each block's shortest bench at the crossings of the ranges (ringclock/crossings.toml)
CROSSING_CORNERS = ff_hot_low ss_hot_rc_low ff_cold_rc_high
CROSSING_BENCHES = pump startup dividers regulator ring
CROSSING_JOBS    = 4

crossings: netlist
	mkdir -p $(RESULTS)
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; done; done | \
	xargs -P $(CROSSING_JOBS) -n 2 sh -c '/usr/bin/time -f "cpu %U s, wall %e s" \
	  $(PYTHON) benches/$$0.py --corner $$1 > $(RESULTS)/crossing-$$0-$$1.txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/crossing-$$0-$$1.txt'

# Every CI bench that has corners, at the two extremes outside CI and at the crossings
OUTSIDE_CORNERS = ss_cold ff_hot $(CROSSING_CORNERS)
OUTSIDE_BENCHES = loop model jitter ring duty startup
OUTSIDE_JOBS    = 6

corners: netlist
	mkdir -p $(RESULTS)
	for bench in $(OUTSIDE_BENCHES); do for corner in $(OUTSIDE_CORNERS); do \
	  echo "$$bench $$corner"; done; done | \
	xargs -P $(OUTSIDE_JOBS) -n 2 sh -c '/usr/bin/time -f "cpu %U s, wall %e s" \
	  $(PYTHON) benches/$$0.py --corner $$1 > $(RESULTS)/corner-$$0-$$1.txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/corner-$$0-$$1.txt'

blocks: netlist
	mkdir -p $(RESULTS)
	for bench in $(BLOCK_BENCHES); do \
	  $(PYTHON) benches/$$bench.py --corner $(CORNER) > $(RESULTS)/$$bench-$(CORNER).txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/$$bench-$(CORNER).txt; \
	done

# ------------------------------------------------------------------------------------------
# Loop model cases, results recorded whether they pass or fail
# ------------------------------------------------------------------------------------------

.PHONY: model-sweep model-band-drift model-band-reach

# Kvco and passives at +-20 %, crossed, at one corner
model-sweep: netlist
	mkdir -p $(RESULTS)
	$(PYTHON) benches/model.py --corner $(CORNER) --sweep \
	  > $(RESULTS)/model-sweep-$(CORNER).txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/model-sweep-$(CORNER).txt

model-band-drift: netlist
	mkdir -p $(RESULTS)
	$(PYTHON) benches/model_cases.py drift > $(RESULTS)/model-band-drift.txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/model-band-drift.txt

model-band-reach: netlist
	mkdir -p $(RESULTS)
	$(PYTHON) benches/model_cases.py reach > $(RESULTS)/model-band-reach.txt 2>&1; \
	  echo "exit $$?" >> $(RESULTS)/model-band-reach.txt

# ------------------------------------------------------------------------------------------
# Control logic, Icarus around the plant
# ------------------------------------------------------------------------------------------

.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

# ------------------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------------------

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/ringclock.toml

# Record of the last signoff run, with the whole run's time where .ci/run measured it
ci-record:
	$(PYTHON) -m ringclock.cirecord --report build/signoff/ringclock-w$(WIRES) \
	  --output $(RESULTS)/ci-run.txt

test: netlist pytest signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build runs
