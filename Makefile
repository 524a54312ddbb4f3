# ----------------------------------------------------------------------------
# Makefile   Build, test and sign-off targets of ILCM4
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/ilcm.toml
CORNER  ?= tt
RUNS    := build/runs

.PHONY: all deps test check loop ring injection outputs carry kick strobe dac-mismatch crossings loop-whole loop-dev signoff pending clean

all: test

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

deps:
	bash tools/install_deps.sh

# ----------------------------------------------------------------------------
# Main job and sign-off benches
# ----------------------------------------------------------------------------
# One bench at one corner, with the corner's header and netlist from signoff.

loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

ring: deps
	signoff sim $(CONFIG) ring --corner $(CORNER)

# ----------------------------------------------------------------------------
# Design runs outside CI
# ----------------------------------------------------------------------------
# Each lays the corner as signoff does in its own folder under build/runs.

injection: deps
	$(PYTHON) tools/run_bench.py benches/injection.py --full --corner $(CORNER) --out $(RUNS)/injection_$(CORNER)

outputs: deps
	$(PYTHON) tools/run_bench.py benches/outputs.py --corner $(CORNER) --out $(RUNS)/outputs_$(CORNER)

carry: deps
	$(PYTHON) tools/run_bench.py benches/carry.py --corner $(CORNER) --out $(RUNS)/carry_$(CORNER)

kick: deps
	$(PYTHON) tools/run_bench.py benches/kick.py --corner $(CORNER) --out $(RUNS)/kick_$(CORNER)

strobe: deps
	$(PYTHON) tools/run_bench.py benches/strobe.py --corner $(CORNER) --out $(RUNS)/strobe_$(CORNER)

dac-mismatch: deps
	$(PYTHON) tools/run_bench.py benches/dac_mismatch.py --corner $(CORNER) --out $(RUNS)/dac_mismatch_$(CORNER)

# Each block's shortest bench at the four crossings, into $(RUNS)/crossings_RUN_NAME
crossings: deps
	$(PYTHON) tools/crossings.py $(if $(RUN_NAME),--name $(RUN_NAME))

# Loop bench with the whole transistor loop at any corner, beside the split's runs
loop-whole: deps
	ILCM_WHOLE=1 $(PYTHON) tools/run_bench.py benches/loop.py --corner $(CORNER) --out $(RUNS)/loop_whole_$(CORNER)

# Loop bench with the listed blocks behavioural (all, none or a list)
BEHAVIOURAL ?= all
loop-dev: deps
	$(PYTHON) tools/run_bench.py benches/loop.py --corner $(CORNER) --behavioural $(BEHAVIOURAL) \
		--out $(RUNS)/loop_dev_$(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

check: deps
	bash tools/check.sh

clean:
	rm -rf build
