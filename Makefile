# ----------------------------------------------------------------------------
# Makefile   Build, test and sign-off targets of ILCM4
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/ilcm.toml
CORNER  ?= tt
RUNS    := build/runs

.PHONY: all deps test check loop ring start start-slow injection model model-params outputs carry kick strobe crossings loop-whole loop-zero loop-wires2x signoff pending clean injection-sweep outputs-wires2x outputs-split dac-mismatch rj phase-noise duty-trim wires-group wires-plot flow flow-fault flow-plot corrector corrector-seeds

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

start: deps
	signoff sim $(CONFIG) start --corner $(CORNER)

injection: deps
	signoff sim $(CONFIG) injection --corner $(CORNER)

model: deps
	signoff sim $(CONFIG) model --corner $(CORNER)

# Params of the model at tt for the logic bench, characterised as the model bench does
model-params: deps
	$(PYTHON) tools/run_bench.py benches/model.py --corner tt --out $(RUNS)/model_params_tt \
		--params-only tests/cases/model_params_tt.json

# ----------------------------------------------------------------------------
# Design runs outside CI
# ----------------------------------------------------------------------------
# Each lays the corner as signoff does in its own folder under build/runs.

# Injection bench with the detuning sweep (tracking frozen, gating on) at both inputs
injection-sweep: deps
	$(PYTHON) tools/run_bench.py benches/injection.py --full --corner $(CORNER) --out $(RUNS)/injection_sweep_$(CORNER)

outputs: deps
	$(PYTHON) tools/run_bench.py benches/outputs.py --corner $(CORNER) --out $(RUNS)/outputs_$(CORNER)

# Doubled-wire twins of quadrature and duty, which CI does not measure
outputs-wires2x: deps
	$(PYTHON) tools/run_bench.py benches/outputs.py --corner ss --wire 2 --doubled-wires \
		--out $(RUNS)/outputs_wires2x_ss

# Seeds rerun with mismatch in the ring alone and in the outputs alone (SPLIT=out4p8:8,out4p8:6)
outputs-split: deps
	$(PYTHON) tools/run_bench.py benches/outputs.py --corner $(CORNER) --split $(SPLIT) \
		--out $(RUNS)/outputs_split_$(CORNER)

# Ring start bench with the 100 ns supply ramp added
start-slow: deps
	$(PYTHON) tools/run_bench.py benches/start.py --corner $(CORNER) --slow-ramp --out $(RUNS)/start_slow_$(CORNER)

carry: deps
	$(PYTHON) tools/run_bench.py benches/carry.py --corner $(CORNER) --out $(RUNS)/carry_$(CORNER)

kick: deps
	$(PYTHON) tools/run_bench.py benches/kick.py --corner $(CORNER) --out $(RUNS)/kick_$(CORNER)

strobe: deps
	$(PYTHON) tools/run_bench.py benches/strobe.py --corner $(CORNER) --out $(RUNS)/strobe_$(CORNER)

dac-mismatch: deps
	$(PYTHON) tools/run_bench.py benches/dac_mismatch.py --corner $(CORNER) --out $(RUNS)/dac_mismatch_$(CORNER)

# Random-jitter estimate from the ring's ISF and .noise at held bias points
rj: deps
	$(PYTHON) tools/run_bench.py model/noise.py --corner $(CORNER) --out $(RUNS)/rj_$(CORNER)

# Output phase noise by source, from the estimate that make rj left
phase-noise:
	$(PYTHON) tools/plot_phase_noise.py $(RUNS)/rj_$(CORNER)/rj_estimate.json --run "make rj at $(CORNER)" \
		--out doc/plots/phase_noise_$(CORNER).png

# Duty comparator offset at every trim code; SEEDS=1 adds the 20 mismatch seeds
duty-trim: deps
	$(PYTHON) tools/run_bench.py benches/duty_trim.py --corner $(CORNER) $(if $(SEEDS),--seeds) \
		--out $(RUNS)/duty_trim_$(CORNER)$(if $(SEEDS),_seeds)

corrector: deps
	$(PYTHON) tools/run_bench.py benches/corrector.py --corner $(CORNER) --out $(RUNS)/corrector_$(CORNER) \
		$(if $(filter tt,$(CORNER)),--worst-seed)

# Every input at every seed; reads the trim step of make corrector at the same corner
corrector-seeds: deps
	$(PYTHON) tools/run_bench.py benches/corrector.py --corner $(CORNER) --out $(RUNS)/corrector_seeds_$(CORNER) \
		--seeds --trim-step $(abspath $(RUNS))/corrector_$(CORNER)/corrector/trim_step.json

# Each block's shortest bench at the four crossings, into $(RUNS)/crossings_RUN_NAME
crossings: deps
	$(PYTHON) tools/crossings.py $(if $(RUN_NAME),--name $(RUN_NAME))

# Loop bench with reference cycles at the code where bisected sign runs change direction
loop-zero: deps
	$(PYTHON) tools/run_bench.py benches/loop.py --corner $(CORNER) --zero-search --out $(RUNS)/loop_zero_$(CORNER)

# Loop bench with the 1.2 GHz case's whole transistor loop in place of the 0.8 GHz one
loop-whole: deps
	ILCM_WHOLE_CASE=f1p2_d60 $(PYTHON) tools/run_bench.py benches/loop.py --corner $(CORNER) \
		--out $(RUNS)/loop_whole_$(CORNER)

# Loop bench with every wire load doubled, for its stretch twins at ss
loop-wires2x: deps
	$(PYTHON) tools/run_bench.py benches/loop.py --corner ss --wire 2 --doubled-wires --out $(RUNS)/loop_wires2x_ss

# One group of wire loads doubled in a copy of the tree (GROUP=ring|...|all, BENCH=ring|injection|outputs|loop)
WIRE_CORNER = $(if $(filter command line,$(origin CORNER)),$(CORNER),ss)
wires-group: deps
	@test -n "$(GROUP)" -a -n "$(BENCH)" || { echo "wires-group: set GROUP and BENCH"; exit 2; }
	$(PYTHON) tools/wire_study.py --group $(GROUP) --corner $(WIRE_CORNER) \
		--out $(RUNS)/wires_$(BENCH)_$(GROUP)_$(WIRE_CORNER) benches/$(BENCH).py

# Tuning curves at ss with single and doubled wire loads, from ring bench runs
wires-plot: deps
	for wire in 1 2; do $(PYTHON) tools/run_bench.py benches/ring.py --corner ss --wire $$wire \
		--out $(RUNS)/ring_ss_w$$wire > $(RUNS)/ring_ss_w$$wire.log || exit 1; done
	$(PYTHON) tools/plot_tuning.py "wire 1=$(RUNS)/ring_ss_w1.log" "wire 2=$(RUNS)/ring_ss_w2.log" \
		--title "Ring range at ss, single and doubled wire loads, schematic (make wires-plot)" \
		--out doc/plots/ring_tuning_wires_ss.png

.PHONY: power-split lock-plot

# Supply power by block over the loop bench's reference cycles of the 1.2 GHz case
power-split: deps
	$(PYTHON) tools/run_bench.py tools/power_split.py --corner $(CORNER) --out $(RUNS)/power_split_$(CORNER)

# Cold start of the model with the RTL at 0.8 GHz on the typed tt parameters
lock-plot: deps
	$(PYTHON) tools/plot_lock_transient.py --params tests/cases/model_params_tt.json \
		--work $(RUNS)/lock_plot_tt --out doc/plots/lock_transient_tt.png

# ----------------------------------------------------------------------------
# Physical flow of the logic
# ----------------------------------------------------------------------------
# The flow bench as sign-off runs it, into $(RUNS)/flow; the plot redraws the
# routed layout from that run's GDS.

FLOW_HOME   ?= /opt/orfs/flow
FLOW_RUN    := $(RUNS)/flow
PLOT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

flow: deps
	$(PYTHON) benches/flow.py --out $(FLOW_RUN)

# The layout fault on the whole flow: the planted constraint in a copy, which must miss
# setup slack in ck_ring4 (CI runs the same patch through the clock tree alone)
flow-fault: deps
	rm -rf $(RUNS)/flow_fault && mkdir -p $(RUNS)/flow_fault
	git archive HEAD | tar -x -C $(RUNS)/flow_fault
	cd $(RUNS)/flow_fault && patch -p1 < tests/faults/ring_clock_period_in_ns.patch
	cd $(RUNS)/flow_fault && $(PYTHON) benches/flow.py --out $(abspath $(RUNS))/flow_fault/run \
		| tee run.log; grep -q "^miss: setup_slack_ns in ck_ring4" run.log

flow-plot:
	$(PLOT_PYTHON) tools/plot_layout.py $(FLOW_RUN)/orfs/results/asap7/ilcm_logic/base/6_final.gds \
		--layers $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp --out doc/plots/logic_routed.png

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
