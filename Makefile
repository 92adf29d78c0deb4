# Lagoon-Stagger build and check targets
PYTHON ?= python3
CONFIG := signoff/lagoon_stagger.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

.PHONY: all amp test pytest signoff tables cbsweep deps clean

all: amp

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# main job: the amplifier at tt
amp: deps
	signoff sim $(CONFIG) sp --corner tt
	signoff sim $(CONFIG) func --corner tt
	@echo
	@cat build/signoff/lagoon_stagger.sim.sp/spec/table.md
	@cat build/signoff/lagoon_stagger.sim.func/spec/table.md

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# every configuration, whole; signoff exits non-zero on FAIL or ERROR
signoff: deps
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
