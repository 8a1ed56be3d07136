# haisnap build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIGNOFF ?= signoff
CONFIG := signoff/haisnap.toml
BUILD := build

RTL := $(wildcard rtl/*.sv)
LOGIC_TESTS := tb_phase_detector tb_reset tb_dtc_hold tb_watchdog tb_closed_loop

.PHONY: all build check check-logic check-scripts lint test clean settle transistor open-loop time-slices

all: build

include sim/behavioural.mk

build: lint $(BEHAVIOURAL_OSDI) $(LOOP_COSIM_LIB)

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
check: check-logic check-scripts
	@cat $(BUILD)/check/*.result | awk '{p += $$1; f += $$3} END {printf "check: %d passed, %d failed\n", p, f; exit f != 0}'

check-logic: $(RTL)
	@mkdir -p $(BUILD)/check
	@for test in $(LOGIC_TESTS); do \
	  echo "check: $$test"; \
	  bench="tb/haisnap_phase_model.sv"; \
	  [ $$test = tb_reset ] || bench="$$bench tb/haisnap_bench.sv"; \
	  iverilog -g2012 -o $(BUILD)/check/$$test.vvp $(RTL) $$bench tb/$$test.sv || exit 1; \
	  vvp -n $(BUILD)/check/$$test.vvp > $(BUILD)/check/$$test.log; \
	  grep -E "^(pass|FAIL)" $(BUILD)/check/$$test.log | grep FAIL; \
	  tail -n 5 $(BUILD)/check/$$test.log | grep -E "^[0-9]+ passed, [0-9]+ failed$$" > $(BUILD)/check/$$test.result \
	    || { echo "check: $$test gave no result line"; echo "0 passed, 1 failed" > $(BUILD)/check/$$test.result; }; \
	  cat $(BUILD)/check/$$test.result; \
	done

check-scripts:
	@mkdir -p $(BUILD)/check
	@echo "check: closed-loop figure readers"
	@python3 -m unittest tests/test_loop_figures.py 2> $(BUILD)/check/scripts.log; \
	  status=$$?; tail -n 3 $(BUILD)/check/scripts.log; \
	  count=$$(grep -oE "^Ran [0-9]+" $(BUILD)/check/scripts.log | grep -oE "[0-9]+"); \
	  if [ $$status -eq 0 ]; then echo "$$count passed, 0 failed"; else echo "0 passed, $$count failed"; fi > $(BUILD)/check/scripts.result

# Run the whole sign-off
test: build
	$(SIGNOFF) run $(CONFIG)

# Closed-loop runs at tt, outside CI because of their CPU time
LOOP_CONFIG := benches/loop.toml

settle: build
	$(SIGNOFF) sim $(LOOP_CONFIG) settle --corner tt --out build/loop/settle

transistor: build
	$(SIGNOFF) sim $(LOOP_CONFIG) transistor --corner tt --out build/loop/transistor

# The open loop (P and I paths held) must give locked = 0
open-loop: build
	$(SIGNOFF) sim $(LOOP_CONFIG) settle --corner tt -D loop=open --out build/loop/open

# Time 100 ns of each run at every corner
time-slices: build
	$(SIGNOFF) sim $(LOOP_CONFIG) settle transistor -D slice=100 -j 2 --out build/loop/slices

clean:
	rm -rf $(BUILD)
