PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

TABLES := build/tables/gmid_nmos.csv build/tables/gmid_pmos.csv build/tables/starved_delay.csv

.PHONY: all tables sim test unit signoff lock-range blocks clean

all: tables

tables: $(TABLES)

build/tables/gmid_nmos.csv build/tables/gmid_pmos.csv: tools/gmid_table.py
	$(PYTHON) tools/gmid_table.py --out build/tables

build/tables/starved_delay.csv: tools/delay_table.py
	$(PYTHON) tools/delay_table.py --out build/tables

# Typical-corner function bench, as signoff runs it
sim:
	signoff sim signoff/trng.toml function --corner tt

test: tables unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. SIGNOFF FAIL and ERROR exit non-zero; OPEN lists what is pending.
signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# Characterisation of the lock range of each code at tt; rewrites the committed table
lock-range:
	$(PYTHON) tools/lock_range.py --out trng/lock_range.csv --work build/lock_range -j $(JOBS)

# Block benches of the helpers' first cuts, typical corner
blocks:
	mkdir -p build/blocks
	cd build/blocks && for deck in trng_bias_tb trng_sampler_tb; do \
		printf 'set num_threads=1\nset ng_nomodcheck\nosdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\nosdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi\n' > .spiceinit; \
		ngspice -b ../../benches/blocks/$$deck.sp > $$deck.log 2>&1 || exit 1; \
		grep -E '^[a-z_]+ = [-+0-9.e]+$$' $$deck.log; \
	done

clean:
	rm -rf build
