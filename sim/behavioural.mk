# Behavioural stand-ins and the loop on them

BEHAVIOURAL_OSDI := build/behavioural/dco_va.osdi build/behavioural/dtc_va.osdi
LOOP_COSIM_LIB   := build/sim/loop_cosim.so
LOOP_RTL         := $(wildcard rtl/*.sv)

build/behavioural/%.osdi: behavioural/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

$(LOOP_COSIM_LIB): sim/loop_cosim.sv sim/build_cosim.sh $(LOOP_RTL)
	sim/build_cosim.sh build/sim

.PHONY: loop-behavioural loop-behavioural-open
loop-behavioural: $(BEHAVIOURAL_OSDI) $(LOOP_COSIM_LIB)
	sim/run_loop.sh tt build/loop_behavioural/tt

# The open loop (P and I gains at zero) must not lock.
loop-behavioural-open: $(BEHAVIOURAL_OSDI) $(LOOP_COSIM_LIB)
	sim/run_loop.sh tt build/loop_behavioural/tt_open loop_on=0 p_gain=0 i_gain=0
