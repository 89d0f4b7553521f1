SHELL := /bin/bash
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Measurement library, its tools and their unit tests
MEASURE_SOURCES := $(wildcard src/*.cpp)
MEASURE_HEADERS := $(wildcard src/*.hpp)
TOOLS := $(patsubst src/tools/%.cpp,build/bin/%,$(wildcard src/tools/*.cpp))
UNIT_TESTS := $(patsubst tests/%.cpp,build/bin/%,$(wildcard tests/test_*.cpp))

# The fragments below define targets of their own, so the README's first command is named here
.DEFAULT_GOAL := all

# Fragments of the controller, the model and the logic bench add to TOOLS, UNIT_TESTS and TEST_COMMANDS
TEST_COMMANDS :=
-include $(wildcard */build.mk)

.PHONY: all tools test typical check plots results crossings clean extracted

all: tools typical

tools: $(TOOLS) $(UNIT_TESTS)

# The measurement sources are compiled once into an archive that every tool and test links
MEASURE_LIB := build/lib/libtimba_measure.a
MEASURE_OBJECTS := $(patsubst src/%.cpp,build/src/%.o,$(MEASURE_SOURCES))

build/src/%.o: src/%.cpp $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -c -o $@ $<

$(MEASURE_LIB): $(MEASURE_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

build/bin/%: src/tools/%.cpp $(MEASURE_LIB) $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ $< $(MEASURE_LIB)

build/bin/test_%: tests/test_%.cpp tests/check.hpp $(MEASURE_LIB) $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -Itests -o $@ $< $(MEASURE_LIB)

test: tools
	@status=0; for test in $(UNIT_TESTS); do $$test tests/cases || status=1; done; \
	for command in $(TEST_COMMANDS); do $(MAKE) --no-print-directory $$command || status=1; done; exit $$status

# The model's small-signal rows at tt for the filter as drawn
TEST_COMMANDS += model-rows-typical
.PHONY: model-rows-typical
model-rows-typical: tools extracted
	tests/model_rows_typical

# The drawn tank as the loop's benches simulate it: signoff's extraction, whose single fingers are
# gathered into one instance a device with m, which cuts the tank's simulation time about sevenfold
extracted: build/extracted/vco_tank.merged.spice

build/extracted/vco_tank.merged.spice: build/layout/vco_tank.gds ip/vco_tank.spice build/bin/merge_fingers
	signoff extract signoff/vco_tank.toml vco_tank
	build/bin/merge_fingers build/extracted/vco_tank.spice ip/vco_tank.spice > $@.new
	mv $@.new $@

# Typical-corner loop and its table, not a sign-off. A missed row is shown in the table and is no
# error here; a run that failed, or a table that was not printed, is.
# The bench runs alone here, so it takes three lanes instead of two.
typical: tools extracted
	@mkdir -p build && : > build/progress.log
	@tail -f build/progress.log & follower=$$!; \
	TIMBA_JOBS=3 TIMBA_PROGRESS=$(CURDIR)/build/progress.log signoff sim signoff/timba.toml loop --corner tt 2>&1 | tee build/typical.log; \
	status=$${PIPESTATUS[0]}; kill $$follower; \
	if [ $$status -ne 0 ]; then \
		grep -q '^loop tt: [a-z_]*=' build/typical.log && tail -n 1 build/typical.log | grep -q '^Not a sign-off' || exit 1; \
		echo "Rows marked missed or without a figure above are open; signoff/pending lists them with their reasons."; \
	fi

check: clean
	$(MAKE) tools
	$(MAKE) extracted
	$(MAKE) test
	@echo "Open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	@mkdir -p build && : > build/progress.log
	@tail -f build/progress.log & follower=$$!; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		TIMBA_PROGRESS=$(CURDIR)/build/progress.log signoff run $$config || { kill $$follower; exit 1; }; \
	done; \
	kill $$follower

# README figures and results table, from the folder of the last signoff run
plots: tools
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	gnuplot -e "run='build/signoff/timba/spec'" doc/plots.gp
	gnuplot -e "run='build/signoff/timba/spec'" doc/model_plots.gp
	gnuplot -e "trace='build/signoff/timba/spec/blocks/tt/model/lock_trace.txt'" doc/lock_plot.gp
	$(MAKE) layout
	$(PYTHON_EXE) doc/layout_plot.py build/layout/vco_tank.gds doc/layout.png

# The results tables of the README and the datasheet are generated. Each table, from its header row to the next
# blank line, is replaced by doc/results_table's output for it.
RUN ?= build/signoff/timba
results:
	@mkdir -p build
	doc/results_table $(RUN) rows > build/rows.md
	doc/results_table $(RUN) power > build/power.md
	doc/results_table $(RUN) startup > build/startup.md
	doc/results_table $(RUN) logic > build/logic.md
	doc/replace_table README.md build/rows.md
	doc/replace_table doc/datasheet.md build/rows.md build/power.md build/startup.md build/logic.md

# Shortest block benches at the crossings of the ranges, outside CI; the results are committed
crossings:
	bench/crossings doc/crossings.md

clean:
	rm -rf build
