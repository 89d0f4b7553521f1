# LOOP MODEL
# The controller wrapper compiles against the Verilated timba_ctrl from rtl/build.mk. That fragment is read after
# this one, so its archive is named here for the prerequisites and its flags are expanded late.
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_LIB := build/lib/libtimba_model.a
MODEL_OBJECTS := $(patsubst model/%.cpp,build/model/%.o,$(MODEL_SOURCES))
MODEL_TOOLS := $(patsubst model/tools/%.cpp,build/bin/%,$(wildcard model/tools/*.cpp))
MODEL_TESTS := $(patsubst tests/model/%.cpp,build/bin/%,$(wildcard tests/model/test_*.cpp))
MODEL_FLAGS := -Imodel
MODEL_VERILATED := build/verilated/libtimba_ctrl.a
MODEL_LINK = $(MODEL_LIB) $(MODEL_VERILATED) $(VERILATED_LDLIBS)

TOOLS += $(MODEL_TOOLS)
UNIT_TESTS += $(MODEL_TESTS)

build/model/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -c -o $@ $<

build/model/controller.o: model/controller.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) $(VERILATED_CXXFLAGS) -c -o $@ $<

$(MODEL_LIB): $(MODEL_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(MODEL_TOOLS): build/bin/%: model/tools/%.cpp $(MODEL_LIB) $(MODEL_VERILATED) $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ $< $(MODEL_LINK)

$(MODEL_TESTS): build/bin/%: tests/model/%.cpp tests/check.hpp $(MODEL_LIB) $(MODEL_VERILATED) $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -Itests -o $@ $< $(MODEL_LINK)

# MODEL TOOL ON THE SYNTHETIC SET
# A lock, a phase step with a second step and a ten-cycle correction must run and write their traces, and a folder
# without the noise parameters, without any file or with the obsolete pump_gain_ratio must be refused. The second
# step falls between reference edges, so the step trace ends mid-cycle with 500 feedback edges.
TEST_COMMANDS += model-tool-test
.PHONY: model-tool-test

model-tool-test: build/bin/timba_model
	@rm -rf build/model/test
	@mkdir -p build/model/test/obsolete
	build/bin/timba_model lock tests/cases/model_params --temp 27 > build/model/test/lock.txt 2> /dev/null
	grep -q '^lock_us = ' build/model/test/lock.txt
	build/bin/timba_model step tests/cases/model_params --temp 27 --band 7 --trim 7 --vlock 0.519444 \
		--phase-step 100e-12 --freq-offset-v 0 --second-step 50e-12 --second-at 1.5025e-6 \
		--out build/model/test/step.txt > /dev/null
	test "$$(wc -l < build/model/test/step.txt)" -eq 501
	build/bin/timba_model step tests/cases/model_params --temp 27 --band 7 --trim 7 --vlock 0.519444 \
		--phase-step 100e-12 --freq-offset-v 0 --second-step 0 --second-at 0.5025e-6 \
		--out build/model/test/step_single.txt > /dev/null
	test "$$(wc -l < build/model/test/step_single.txt)" -eq 301
	build/bin/timba_model correction tests/cases/model_params --temp 27 --band 7 --trim 7 --target-ghz 6.4 \
		--offset 150e-12 --cycles 10 --out build/model/test/correction_trace.txt > build/model/test/correction.txt
	grep -q '^model_correction_mv = [0-9]' build/model/test/correction.txt
	test "$$(head -n 1 build/model/test/correction_trace.txt)" = "reference_edge_s phase_error_s vctrl_v"
	test "$$(wc -l < build/model/test/correction_trace.txt)" -eq 12
	! build/bin/timba_model correction tests/cases/model_params --temp 27 --band 7 --trim 7 --target-ghz 6.4 \
		--offset 0 --cycles 10 --out build/model/test/correction_zero.txt 2> /dev/null
	! build/bin/timba_model keys tests/cases/model_params 2> /dev/null
	! build/bin/timba_model lock tests/cases/model_absent --temp 27 2> /dev/null
	cp tests/cases/model_params/*.txt build/model/test/obsolete/
	echo "pump_gain_ratio = 1.0 1.0 1.0" >> build/model/test/obsolete/pump.txt
	! build/bin/timba_model lock build/model/test/obsolete --temp 27 2> build/model/test/obsolete.log
	grep -q 'pump.txt:[0-9]*: pump_gain_ratio is obsolete' build/model/test/obsolete.log
	@echo "model tool checks passed"
