# haisnap build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIGNOFF ?= signoff
CONFIG := signoff/haisnap.toml
BUILD := build

RTL := $(wildcard rtl/*.sv)
LOGIC_TESTS := tb_phase_detector tb_reset tb_dtc_hold tb_watchdog tb_closed_loop tb_loop_response tb_dither tb_lock tb_gear tb_acquire_ripple tb_slip planted

.PHONY: all build check check-logic check-scripts check-planted-model plots lint test clean channel settle transistor open-loop time-slices run-accuracy tdc-mismatch dtc-mismatch crossings

all: build

include sim/behavioural.mk
include model/model.mk

build: lint $(BEHAVIOURAL_OSDI) $(LOOP_COSIM_LIB) model

# Lint and synthesise the loop logic
lint: $(BUILD)/logic/synth.log

$(BUILD)/logic/synth.log: $(RTL)
	@mkdir -p $(BUILD)/logic
	@echo "lint: verilator"
	verilator --lint-only -Wall $(RTL) --top-module haisnap_loop
	@echo "lint: yosys synthesis, no latches"
	yosys -q -l $@.tmp -p "read_slang $(RTL); synth -top haisnap_loop; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat" >/dev/null
	mv $@.tmp $@

# Run the project's own tests
# Every part leaves one result line. A part that crashed or printed no
# result line counts as one failure.
# A failed case quoted as "part: case" in signoff/pending is a listed miss.
check: check-logic check-scripts check-model check-planted-model
	@python3 scripts/check_summary.py $(BUILD)/check signoff/pending $(LOGIC_TESTS) scripts model planted_model

check-logic: $(RTL)
	@mkdir -p $(BUILD)/check
	@for test in $(LOGIC_TESTS); do \
	  echo "check: $$test"; \
	  rm -f $(BUILD)/check/$$test.result; \
	  if [ $$test = planted ]; then \
	    scripts/planted_logic.sh $(BUILD)/planted > $(BUILD)/check/$$test.log 2>&1; \
	    grep -E "(fails|error)" $(BUILD)/check/$$test.log; \
	  else \
	    bench="tb/haisnap_phase_model.sv"; \
	    [ $$test = tb_reset ] || bench="$$bench tb/haisnap_bench.sv"; \
	    iverilog -g2012 -o $(BUILD)/check/$$test.vvp $(RTL) $$bench tb/$$test.sv || continue; \
	    vvp -n $(BUILD)/check/$$test.vvp > $(BUILD)/check/$$test.log; \
	    grep -E "^(pass|FAIL)" $(BUILD)/check/$$test.log | grep FAIL; \
	  fi; \
	  tail -n 5 $(BUILD)/check/$$test.log | grep -E "^[0-9]+ passed, [0-9]+ failed$$" > $(BUILD)/check/$$test.result \
	    || echo "check: $$test gave no result line"; \
	  cat $(BUILD)/check/$$test.result; \
	done

check-scripts:
	@mkdir -p $(BUILD)/check
	@echo "check: closed-loop figure readers"
	@rm -f $(BUILD)/check/scripts.result
	@python3 tests/run_tests.py test_loop_figures test_report_counts test_report_deck test_closed_loop test_check_summary test_edge_senses test_model_fit > $(BUILD)/check/scripts.log 2>&1; \
	  tail -n 1 $(BUILD)/check/scripts.log | grep -E "^[0-9]+ passed, [0-9]+ failed$$" > $(BUILD)/check/scripts.result \
	    || echo "check: the script tests gave no result line"; \
	  tail -n 3 $(BUILD)/check/scripts.log

# Apply each planted model bug to a copy and run the model's tests on it
check-planted-model: model
	@mkdir -p $(BUILD)/check
	@echo "check: planted model bugs"
	@rm -f $(BUILD)/check/planted_model.result
	@scripts/planted_model.sh $(BUILD)/planted_model > $(BUILD)/check/planted_model.log 2>&1; \
	  grep -E "(fails|error)" $(BUILD)/check/planted_model.log; \
	  tail -n 1 $(BUILD)/check/planted_model.log | grep -E "^[0-9]+ passed, [0-9]+ failed$$" \
	    > $(BUILD)/check/planted_model.result || echo "check: the planted model bugs gave no result line"; \
	  cat $(BUILD)/check/planted_model.result 2>/dev/null || true

# Run the whole sign-off
test: build
	$(SIGNOFF) run $(CONFIG)

# Fit the model at tt and run it, a channel change among its runs
channel: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out $(BUILD)/channel

# Closed-loop runs at tt
# The settling run is the main job. Both also run in CI at every corner.
settle: build
	$(SIGNOFF) sim $(CONFIG) settle --corner tt --out $(BUILD)/loop/settle

transistor: build
	$(SIGNOFF) sim $(CONFIG) transistor --corner tt --out $(BUILD)/loop/transistor

# Fail unless the open loop (P and I paths held) gives locked = 0
open-loop: build
	@mkdir -p $(BUILD)/loop
	$(SIGNOFF) sim $(CONFIG) settle --corner tt -D loop=open --out $(BUILD)/loop/open | tee $(BUILD)/loop/open.log
	@grep -qE "^settle tt: .*[:,] locked=0(,|$$)" $(BUILD)/loop/open.log \
	  || { echo "open-loop: error: the open loop did not give locked = 0"; exit 1; }

# Time 100 ns of each run at every corner
time-slices: build
	$(SIGNOFF) sim $(CONFIG) settle transistor -D slice=100 -j 2 --out $(BUILD)/loop/slices

# Compare both runs with 1 ps runs, from their start to five cycles past acquisition
run-accuracy: build
	python3 scripts/run_accuracy.py --out $(BUILD)/accuracy

# Mismatch sweeps of the TDC and DTC, 30 samples a corner, kept under build/mismatch
# A corner whose rows miss still leaves its results, and the target then fails.
tdc-mismatch:
	@status=0; for corner in ss_hot tt ff_cold; do \
	  echo "tdc-mismatch: $$corner, 30 samples"; \
	  $(SIGNOFF) sim -j 1 $(CONFIG) tdc_mismatch --corner $$corner --samples 30 --out $(BUILD)/mismatch/tdc_$$corner || status=1; \
	done; exit $$status

dtc-mismatch:
	@status=0; for corner in ss_hot tt ff_cold; do \
	  echo "dtc-mismatch: $$corner, 30 samples"; \
	  $(SIGNOFF) sim -j 1 $(CONFIG) dtc_mismatch --corner $$corner --samples 30 --out $(BUILD)/mismatch/dtc_$$corner || status=1; \
	done; exit $$status

# Block benches at the corner crossings, outside CI (about two hours of CPU on one core)
CROSSING_BENCHES := dco divider dtc tdc snapshot_tdc snapshot_pulses dtc_wrap retimer phv_capture

crossings:
	$(SIGNOFF) sim sim/crossings.toml $(CROSSING_BENCHES) -j 1 --out $(BUILD)/crossings

clean:
	rm -rf $(BUILD)

# Plots for the documents, outside CI
# The tuning grid takes about 50 minutes of one core at tt, and the band edges
# at ss_hot and ff_cold half a minute each. The lock plot reads the run of make
# settle, and the noise plot the tt parameters that make channel fitted.
PLOT_PYTHON ?= python3
PLOTS := $(BUILD)/plots
NOISE_PARAMS ?= $(BUILD)/channel/spec/model/tt/model.param

plots: $(MODEL_CLI)
	$(SIGNOFF) sim sim/plots.toml dco_tuning --corner tt --out $(PLOTS)/tuning_tt
	$(SIGNOFF) sim sim/plots.toml dco_tuning --corner ss_hot --at tuning_grid=0 --out $(PLOTS)/tuning_ss_hot
	$(SIGNOFF) sim sim/plots.toml dco_tuning --corner ff_cold --at tuning_grid=0 --out $(PLOTS)/tuning_ff_cold
	$(PLOT_PYTHON) scripts/plot_tuning.py \
	  tt=$(PLOTS)/tuning_tt/spec/dco_tuning/tt/dco_tuning.txt \
	  ss_hot=$(PLOTS)/tuning_ss_hot/spec/dco_tuning/ss_hot_tuning_grid_0.0/dco_tuning.txt \
	  ff_cold=$(PLOTS)/tuning_ff_cold/spec/dco_tuning/ff_cold_tuning_grid_0.0/dco_tuning.txt \
	  --grid-out doc/tuning_tt.png --corners-out doc/tuning_corners.png
	$(PLOT_PYTHON) scripts/plot_lock.py $(BUILD)/loop/settle --out doc/lock_tt.png
	$(MODEL_CLI) noise --params $(NOISE_PARAMS) --channel 2440 --cycles 480000 --spectrum $(PLOTS)/noise_tt.txt
	$(PLOT_PYTHON) scripts/plot_noise.py $(PLOTS)/noise_tt.txt --out doc/phase_noise_tt.png
