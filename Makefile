# lodegrid-sizer: views, tests and sign-off of track_hold

VENV ?= .venv
PYTHON := $(VENV)/bin/python
# the working tree wins over the installed package, also in a patched copy
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
DESIGN ?= designs/track_hold

.PHONY: venv build netlist layout pictures test signoff sim sfdr-full crossings slew tables tables-check \
	tables-fixture ranges evaluate bands clean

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

# two pytest-xdist workers; the tests of the xdist group "simulation" run on one of them in turn
test: venv
	$(RUN) -m pytest -q -rx -n 2 --dist loadgroup

signoff: build
	signoff run signoff/track_hold.toml

# one bench on the schematic at every corner, e.g. make sim BENCH=stress
BENCH ?= stress
sim: netlist
	signoff sim signoff/track_hold.toml $(BENCH) --schematic

# the full sfdr form (N = 256, M = 127) on the extracted block at every corner, outside CI
sfdr-full: build
	signoff sim signoff/track_hold_full.toml sfdr_full

# every bench once at every crossing of the operating range that is no corner of
# signoff/track_hold.toml, on the extracted block, outside CI; signoff sim gives each run
# its own folder and shares the cores; the table lands in build/crossings/table.md
crossings: build
	$(RUN) -m lodegrid_sizer.cli crossings run
	$(RUN) -m lodegrid_sizer.cli crossings report --write build/crossings/table.md

# full-scale input ramps that end at a hold edge, at four slews, on the extracted block,
# outside CI, at ff_cold, ss_hot and the kept crossing nearest a limit of stress or
# junction_forward; each corner's printout lands in build/slew/CORNER.txt
SLEWS ?= 0.1,0.3,1,3
SLEW_CORNERS ?= ff_cold ss_hot fs_hot_3v465_low
slew: build
	mkdir -p build/slew
	for corner in $(SLEW_CORNERS); do \
	  signoff sim signoff/track_hold_full.toml slew --corner $$corner --at slew=$(SLEWS) \
	    > build/slew/$$corner.txt 2>&1 || { cat build/slew/$$corner.txt; exit 1; }; \
	  grep "^slew " build/slew/$$corner.txt; \
	done

# the gm/ID tables of the three 5 V devices at every corner of the limits file, outside CI:
# build/tables/DEVICE__CORNER.npz, build.toml with the time and cores, and the charts
JOBS ?= $(shell nproc)
tables: venv
	$(RUN) -m lodegrid_sizer.cli tables --jobs $(JOBS)
	$(RUN) -m lodegrid_sizer.cli tables plot

# lookups of the built tables against direct operating points: the test samples in strong
# and in weak inversion, the points of the design review, then 400 samples drawn with seed 1
# inside the region of the tolerances,
# from gm/ID of 25 /V to the top of the VGS sweep; every comparison runs even after a miss
tables-check: tables
	status=0; \
	$(RUN) -m lodegrid_sizer.cli tables check tests/cases/tables/samples.toml --jobs $(JOBS) \
	  --out build/tables/check/samples --write build/tables/check/samples.md || status=1; \
	$(RUN) -m lodegrid_sizer.cli tables check tests/cases/tables/weak/samples.toml --jobs $(JOBS) \
	  --out build/tables/check/weak --write build/tables/check/weak.md || status=1; \
	$(RUN) -m lodegrid_sizer.cli tables check tests/cases/tables/review_samples.toml --jobs $(JOBS) \
	  --out build/tables/check/review --write build/tables/check/review.md || status=1; \
	$(RUN) -m lodegrid_sizer.cli tables check --random 400 --seed 1 --jobs $(JOBS) \
	  --out build/tables/check/random --write build/tables/check/random.md \
	  --plot build/tables/check/random.png || status=1; \
	exit $$status

# the small tables that the tests read, rebuilt with the command they name
tables-fixture: venv
	$(RUN) -m lodegrid_sizer.cli tables --grid tests/cases/tables/grid.toml --out tests/cases/tables \
	  --runs build/tables/fixture-runs --jobs $(JOBS)
	$(RUN) -m lodegrid_sizer.cli tables --grid tests/cases/tables/weak/grid.toml --out tests/cases/tables/weak \
	  --runs build/tables/fixture-runs-weak --jobs $(JOBS)

# feasible ranges of the design's genes from the built tables (make tables first), outside CI:
# build/track_hold/ranges.toml, and its chart with the hand sizing in build/track_hold/ranges.png
ranges: venv
	$(RUN) -m lodegrid_sizer.cli ranges $(DESIGN) --plot build/track_hold/ranges.png

# one sizing on its own extracted layout through signoff sim, outside CI; the folder (by default
# build/track_hold/evaluate/ and the sizing's path) holds its views, the signoff output and
# evaluation.toml, and is emptied first
SIZING ?= $(DESIGN)/sizing.toml
CORNERS ?= tt,ss_hot,ff_cold
FOLDER ?=
PARASITICS ?= rc
evaluate: venv
	$(RUN) -m lodegrid_sizer.cli evaluate $(DESIGN) --sizing $(SIZING) --corners $(CORNERS) \
	  --parasitics $(PARASITICS) $(if $(FOLDER),--folder $(FOLDER))

# guard bands of the rows that the search evaluates with capacitance alone, outside CI: the hand
# sizing and eight sizings drawn inside build/track_hold/ranges.toml (make ranges first), each gene
# within SPREAD times the hand value, each sizing with c and rc at tt and every search corner;
# rewrites the bands at the end of the design file
DRAWS ?= 8
SEED ?= 1
SPREAD ?= 1.5
bands: venv
	$(RUN) -m lodegrid_sizer.cli bands $(DESIGN) --draws $(DRAWS) --seed $(SEED) --spread $(SPREAD) --jobs $(JOBS)

clean:
	rm -rf build
