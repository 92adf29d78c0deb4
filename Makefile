# Lagoon-Stagger build and check targets
PYTHON ?= python3
CONFIG := signoff/lagoon_stagger.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

.PHONY: all amp test pytest layout signoff tables cbsweep returns crossed grids touchstone plots deps clean

all: amp

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# main job: the amplifier at tt
amp: deps layout
	signoff sim $(CONFIG) sp --corner tt
	signoff sim $(CONFIG) func --corner tt
	@echo
	@cat build/signoff/lagoon_stagger.sim.sp/spec/table.md
	@cat build/signoff/lagoon_stagger.sim.func/spec/table.md

test: pytest signoff

# the drawn core: build/gds/CELL.gds, Magic's extraction, and the reduced netlist that the
# main configuration simulates (build/reduced/CELL.spice)
DRAWN := ls_stage1 ls_stage2 ls_stage3 ls_cbbias
layout: deps
	$(PYTHON) layout/ls_core.py --out build/gds
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

pytest: deps
	$(PYTHON) -m pytest -q tests

# every configuration, whole; signoff exits non-zero on FAIL or ERROR
signoff: deps layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

tables: deps
	$(PYTHON) tools/hbt_tables.py doc/hbt_tables.md

# reversed CB base current over temperature at 2.8 V
cbsweep:
	mkdir -p build/cbsweep
	cp $(SPICEINIT) build/cbsweep/.spiceinit
	cd build/cbsweep && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/sweeps/cb_reverse.sp | tee cb_reverse.log

clean:
	rm -rf build spec

# each block's shortest bench at the crossed corners, outside CI
crossed: deps layout
	$(PYTHON) tools/crossed.py -j 4

# the model bench over 2.4 to 2.8 V and -40 to 125 C at each process corner, into doc/grids.md
grids: deps layout
	$(PYTHON) tools/grids.py -j 8

# cbbase and sp with every unextracted lead and return inductance at 0.5, 1 and 2 times its estimate
returns: deps layout
	$(PYTHON) tools/returns.py -j 3

# single-ended 4-ports of the extracted core at the four locked corners (build/touchstone/ls_amp_CORNER.s4p),
# simulated from the netlists that make layout left in build/reduced
touchstone: deps
	$(PYTHON) tools/touchstone.py -j 4

# doc/sparams.png, doc/pout_pin.png (a p1db run of about 6 minutes) and doc/grids.png from build/grids/grids.csv
plots: touchstone
	$(PYTHON) tools/datasheet_plots.py
