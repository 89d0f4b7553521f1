# CONTROLLER
# The package comes first because every module that reads the trim table imports it
RTL_SOURCES := rtl/timba_trim_pkg.sv $(filter-out rtl/timba_trim_pkg.sv,$(sort $(wildcard rtl/*.sv)))
RTL_INCLUDES := rtl/timba_trim_table.svh

VERILATOR ?= verilator
VERILATED_DIR := build/verilated
VERILATED_LIB := $(VERILATED_DIR)/libtimba_ctrl.a
VERILATOR_ROOT_DIR := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED_CXXFLAGS := -I$(VERILATED_DIR) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
VERILATED_LDLIBS := -pthread

TEST_COMMANDS += rtl-lint rtl-reset-test

.PHONY: rtl-lint rtl-reset-test verilated

# Lint and synthesis read
rtl-lint: $(RTL_SOURCES) $(RTL_INCLUDES)
	$(VERILATOR) --lint-only -Wall -Irtl --top-module timba_ctrl $(RTL_SOURCES)
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p "read_slang -Irtl $(RTL_SOURCES); synth -top timba_ctrl"

# Reset test, and its own checks on a stand-in with an unreset register and on a missing source
rtl-reset-test: $(RTL_SOURCES) $(RTL_INCLUDES)
	tests/rtl/reset_test
	@if tests/rtl/reset_test tests/cases/rtl_reset_unknown.sv > build/rtl/reset_unknown.log 2>&1; then \
		echo "reset test passed a register with no reset"; exit 1; fi
	@grep -q '^reset_unknowns = [1-9]' build/rtl/reset_unknown.log || { echo "reset test counted no unknowns in the stand-in"; exit 1; }
	@if tests/rtl/reset_test tests/cases/no_such_file.sv > build/rtl/reset_missing.log 2>&1; then \
		echo "reset test passed without a source"; exit 1; fi
	@echo "reset test checks passed"

# Verilated model, one archive with the Verilator runtime, for the loop model and the logic bench
verilated: $(VERILATED_LIB)

$(VERILATED_LIB): $(RTL_SOURCES) $(RTL_INCLUDES) rtl/build.mk
	@mkdir -p $(VERILATED_DIR)
	$(VERILATOR) --cc -Wall -Irtl --Mdir $(VERILATED_DIR) --prefix Vtimba_ctrl --top-module timba_ctrl $(RTL_SOURCES)
	$(MAKE) -C $(VERILATED_DIR) -f Vtimba_ctrl.mk OPT_FAST=-O2 OPT_SLOW=-O1 Vtimba_ctrl__ALL.a libverilated.a
	rm -f $@
	printf 'create %s\naddlib %s\naddlib %s\nsave\nend\n' $(notdir $@) Vtimba_ctrl__ALL.a libverilated.a | (cd $(VERILATED_DIR) && ar -M)

# LOGIC BENCH
LOGIC_BENCH := build/bin/timba_logic_bench
LOGIC_CHECK_TEST := build/bin/test_logic_checks
LOGIC_SOURCES := tests/logic/logic_checks.cpp
LOGIC_HEADERS := tests/logic/logic_checks.hpp
LOGIC_FLAGS = -Imodel -Itests/logic $(VERILATED_CXXFLAGS)

TOOLS += $(LOGIC_BENCH)
UNIT_TESTS += $(LOGIC_CHECK_TEST)

$(LOGIC_BENCH): tests/logic/logic_bench.cpp $(LOGIC_SOURCES) $(LOGIC_HEADERS) $(MODEL_LIB) $(MODEL_HEADERS) $(VERILATED_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LOGIC_FLAGS) -o $@ $< $(LOGIC_SOURCES) $(MODEL_LIB) $(VERILATED_LIB) $(VERILATED_LDLIBS)

$(LOGIC_CHECK_TEST): tests/logic/test_logic_checks.cpp $(LOGIC_SOURCES) $(LOGIC_HEADERS) $(MODEL_LIB) $(MODEL_HEADERS) $(VERILATED_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LOGIC_FLAGS) -o $@ $< $(LOGIC_SOURCES) $(MODEL_LIB) $(VERILATED_LIB) $(VERILATED_LDLIBS)
