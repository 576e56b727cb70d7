PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

TABLES := build/tables/gmid_nmos.csv build/tables/gmid_pmos.csv build/tables/stage_delay.csv
PACKAGES := numpy pytest klayout gdstk matplotlib

.PHONY: all packages tables gds extract layout-rules plot sim test unit signoff lock-range escape tracking mismatch blocks datasheet clean

all: tables

# The Python packages that the project imports, installed once a clone
packages: build/packages.stamp

build/packages.stamp:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	mkdir -p build
	touch $@

tables: $(TABLES)

build/tables/gmid_nmos.csv build/tables/gmid_pmos.csv: tools/gmid_table.py | build/packages.stamp
	$(PYTHON) -m tools.gmid_table --out build/tables

build/tables/stage_delay.csv: tools/delay_table.py spice/trng_stage.spice | build/packages.stamp
	$(PYTHON) -m tools.delay_table --out build/tables

# DRAWN CORE
# The layout and the netlist that LVS compares it with, which drops the schematic's estimated wire loads
CORE_CELLS := trng_core trng_ring5 trng_ring3 trng_stage trng_syncinv trng_tgate

gds: build/gds/trng_core.gds build/gds/trng_core.spice

build/gds/trng_core.gds: layout/trng_core.py | build/packages.stamp
	mkdir -p build/gds
	$(PYTHON) layout/trng_core.py $@

build/gds/trng_core.spice: $(CORE_CELLS:%=spice/%.spice)
	mkdir -p build/gds
	cat $^ | grep -v '^Ccw_' > $@

# The extracted core (capacitance only) that signoff/trng.toml simulates, for the characterisation below
extract: build/extracted/trng_core.spice

build/extracted/trng_core.spice: build/gds/trng_core.gds build/gds/trng_core.spice
	signoff extract signoff/trng_core.toml trng_core

# The layout picture of the README, committed (its generator is layout/plot.py)
plot: build/gds/trng_core.gds
	$(PYTHON) layout/plot.py $< doc/trng_core_layout.png

# The project's own rule checks on the drawn core (LU.b and the wide-line spacings, which the kit's deck
# leaves out); any violation or an unreadable GDS exits non-zero
layout-rules: build/gds/trng_core.gds
	$(PYTHON) -m tools.layout_rules $<

# Typical-corner function bench, as signoff runs it, on the drawn core
sim: packages gds
	signoff sim signoff/trng.toml function --corner tt

test: packages tables gds layout-rules unit signoff

unit: packages
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. SIGNOFF FAIL and ERROR exit non-zero; OPEN lists what is pending.
signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# The datasheet's and the README's results tables and plots, from the last whole signoff run of both
# configurations; RUN names that run in the tables, for example RUN="CI run of 1234abc"
RUN ?= signoff run of the working tree

datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff/trng --run build/signoff/trng_core --name "$(RUN)" --readme

# CHARACTERISATION
# Outside CI; the design notes record each result with the run that made it.

# Lock range of each code at tt on the extracted core; rewrites the committed table
lock-range: extract
	$(PYTHON) -m tools.lock_range --out trng/lock_range.csv --work build/lock_range -j $(JOBS)

# Phase response, settle over 32 start delays and escape from the basin boundary at codes 0 and 4, at each
# sign-off corner on the extracted core; tables and pictures in build/escape
escape: extract packages
	$(PYTHON) -m tools.escape --work build/escape -j $(JOBS)

# Free-running x over process, supply and temperature
tracking: extract
	$(PYTHON) -m tools.tracking --work build/tracking -j $(JOBS)

# Sigma of x over 50 fixed-seed mismatch samples at tt
mismatch: extract
	$(PYTHON) -m tools.mismatch --work build/mismatch --samples 50 -j $(JOBS)

# Block benches, typical corner; each deck names the kit as $$PDK_ROOT
BLOCKS := trng_bias_tb trng_sampler_tb trng_rings_tb trng_header_tb trng_ready_tb trng_ready_worst_tb trng_sleep_tb shil_trng_tb

blocks:
	mkdir -p build/blocks
	$(PYTHON) -c 'from benches import kit; kit.spiceinit("build/blocks")'
	cd build/blocks && for deck in $(BLOCKS); do \
		sed "s|\$$PDK_ROOT|$$PDK_ROOT|g" ../../benches/blocks/$$deck.sp > $$deck.sp; \
		ngspice -b $$deck.sp > $$deck.log 2>&1 || exit 1; \
		grep -E '^[a-z_]+ *= *[-+0-9.e]+' $$deck.log; \
	done

clean:
	rm -rf build
