# lodegrid-sizer: views, tests and sign-off of track_hold

VENV ?= .venv
PYTHON := $(VENV)/bin/python
# the working tree wins over the installed package, also in a patched copy
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
DESIGN ?= designs/track_hold

.PHONY: venv build netlist layout pictures test signoff sim sfdr-full clean

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet ".[test]"
	touch $@

build: netlist layout

netlist: venv
	$(RUN) -m lodegrid_sizer.cli netlist $(DESIGN) --out cells

layout: venv
	$(RUN) -m lodegrid_sizer.cli layout $(DESIGN) --out build/gds

pictures: layout
	$(RUN) -m lodegrid_sizer.cli picture build/gds/*.gds --out build/pictures

test: venv
	$(RUN) -m pytest -q -rx

signoff: build
	signoff run signoff/track_hold.toml

# one bench on the schematic at every corner, e.g. make sim BENCH=stress
BENCH ?= stress
sim: netlist
	signoff sim signoff/track_hold.toml $(BENCH) --schematic

# the full sfdr form (N = 256, M = 127) on the extracted block at every corner, outside CI
sfdr-full: build
	signoff sim signoff/track_hold_full.toml sfdr_full

clean:
	rm -rf build
