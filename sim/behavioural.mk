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

# Fail unless the open loop (P and I gains at zero) gives locked = 0
loop-behavioural-open: $(BEHAVIOURAL_OSDI) $(LOOP_COSIM_LIB)
	@mkdir -p build/loop_behavioural
	sim/run_loop.sh tt build/loop_behavioural/tt_open loop_on=0 p_gain=0 i_gain=0 | tee build/loop_behavioural/open.log
	@grep -q "^locked = 0$$" build/loop_behavioural/open.log \
	  || { echo "loop-behavioural-open: error: the open loop did not give locked = 0"; exit 1; }
