# Drawn oscillator tank
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: layout
layout: build/layout/vco_tank.gds

build/layout/vco_tank.gds: layout/vco_tank.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/vco_tank.py $@
