# ----------------------------------------------------------------------------
# Makefile   Build, test and sign-off targets of ILCM4
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/ilcm.toml
CORNER  ?= tt

.PHONY: all deps test check loop loop-dev ring signoff pending clean

all: test

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

deps:
	bash tools/install_deps.sh

# ----------------------------------------------------------------------------
# Main job and benches
# ----------------------------------------------------------------------------
# One bench at one corner, with the corner's header and netlist from signoff.

loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

ring: deps
	signoff sim $(CONFIG) ring --corner $(CORNER)

# Development loop at tt with the listed blocks behavioural (all, none or a list)
BEHAVIOURAL ?= all
loop-dev: deps
	$(PYTHON) tools/loop_dev.py --behavioural $(BEHAVIOURAL) --out build/loop_dev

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
