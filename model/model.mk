# Loop model: Verilated logic, library, front end and tests

MODEL_BUILD    := $(BUILD)/model
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_LIB_SOURCES := $(filter-out model/main.cpp,$(wildcard model/*.cpp))
MODEL_HEADERS  := $(wildcard model/*.h)
MODEL_OBJECTS  := $(patsubst model/%.cpp,$(MODEL_BUILD)/%.o,$(MODEL_LIB_SOURCES))
MODEL_LIB      := $(MODEL_BUILD)/libhaisnap_model.a
MODEL_CLI      := $(MODEL_BUILD)/haisnap_model
MODEL_TESTS    := $(MODEL_BUILD)/test_model
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)
MODEL_CXX      := g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Imodel -isystem $(MODEL_VERILATED) \
                  -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
MODEL_VERILATED_LIBS := $(MODEL_VERILATED)/libVhaisnap_loop.a $(MODEL_VERILATED)/libverilated.a
MODEL_RTL      := $(wildcard rtl/*.sv)

.PHONY: model check-model

model: $(MODEL_LIB) $(MODEL_CLI)

# Verilate the loop logic unchanged, built at -O2
$(MODEL_VERILATED)/Vhaisnap_loop.mk: $(MODEL_RTL)
	@mkdir -p $(MODEL_VERILATED)
	verilator --cc -Wno-fatal --x-assign 0 --x-initial 0 --top-module haisnap_loop \
	  -Mdir $(MODEL_VERILATED) $(MODEL_RTL)

$(MODEL_VERILATED_LIBS) &: $(MODEL_VERILATED)/Vhaisnap_loop.mk
	$(MAKE) -C $(MODEL_VERILATED) -f Vhaisnap_loop.mk CXX=$(MODEL_CXX) \
	  OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 libVhaisnap_loop.a libverilated.a

$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)/Vhaisnap_loop.mk
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_LIB): $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MODEL_CLI): $(MODEL_BUILD)/main.o $(MODEL_LIB) $(MODEL_VERILATED_LIBS)
	$(MODEL_CXX) -O2 -o $@ $^ -pthread

$(MODEL_BUILD)/tests/%.o: model/tests/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(MODEL_BUILD)/tests
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_TESTS): $(MODEL_BUILD)/tests/test_model.o $(MODEL_LIB) $(MODEL_VERILATED_LIBS)
	$(MODEL_CXX) -O2 -o $@ $^ -pthread

# Run the model's own tests; a build failure leaves no result line
check-model:
	@mkdir -p $(BUILD)/check
	@echo "check: loop model readers and front end"
	@rm -f $(BUILD)/check/model.result
	@$(MAKE) --no-print-directory $(MODEL_TESTS) $(MODEL_CLI) > $(BUILD)/check/model_build.log 2>&1 \
	  && mkdir -p $(MODEL_BUILD)/scratch \
	  && $(MODEL_TESTS) tests/cases $(MODEL_CLI) $(MODEL_BUILD)/scratch > $(BUILD)/check/model.log 2>&1; \
	  tail -n 1 $(BUILD)/check/model.log 2>/dev/null | grep -E "^[0-9]+ passed, [0-9]+ failed$$" > $(BUILD)/check/model.result \
	    || echo "check: the model tests gave no result line"; \
	  grep -E "^FAIL" $(BUILD)/check/model.log 2>/dev/null; \
	  cat $(BUILD)/check/model.result 2>/dev/null || true
