CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tools test typical check plots clean

all: tools typical

tools: build/bin/timba_measure build/bin/test_measure

build/bin/timba_measure: src/timba_measure.cpp src/measure.cpp src/measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ src/timba_measure.cpp src/measure.cpp

build/bin/test_measure: tests/test_measure.cpp src/measure.cpp src/measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -o $@ tests/test_measure.cpp src/measure.cpp

test: tools
	build/bin/test_measure tests/cases

# Typical-corner loop and its table, not a sign-off
typical: tools
	signoff sim signoff/timba.toml loop --corner tt

check: clean
	$(MAKE) tools
	$(MAKE) test
	@echo "Open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# README figures, from the folder of the last signoff run
plots:
	gnuplot -e "run='build/signoff/timba/spec'" doc/plots.gp

clean:
	rm -rf build
