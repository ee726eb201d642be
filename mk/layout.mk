KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout

# DRAWN CORE
layout: build/layout/ra_core.gds doc/ra_core_layout.png

build/layout/ra_core.gds: layout/ra_core.py layout/devices.py
	@PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) layout/ra_core.py $@

doc/ra_core_layout.png: build/layout/ra_core.gds layout/render.py
	@$(KLAYOUT_PYTHON) layout/render.py $< $@ 900
