CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := psrr_high psrr_low loop ffamp_loop regulation load_step iq ripple startup release settling
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out %_png.py,$(wildcard layout/*.py)))
export PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: typical test unit signoff pending gds pictures extracted

# Every bench of the regulator at the typical corner, figures only
typical: gds extracted
	@set -e; for bench in $(BENCHES); do \
	  signoff sim signoff/bodvane.toml $$bench --corner typical --samples 0; \
	done

# Whole sign-off on every configuration, then the open items
test: pending unit signoff

# Measurement code against signals with known answers
unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

signoff: build gds extracted
	@set -e; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "$$config: verdict is not PASS or OPEN"; exit 1; }; \
	done

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

build:
	mkdir -p build

# Drawn blocks, built from their scripts and never committed
gds: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT) $<

# The pass array's extraction with its parallel fingers merged, simulated in the regulator
extracted: build/extracted/ldo_pass.merged.spice

build/extracted/ldo_pass.merged.spice: build/gds/ldo_pass.gds scripts/merge_fingers.py
	signoff extract signoff/ldo_pass.toml ldo_pass
	python3 scripts/merge_fingers.py build/extracted/ldo_pass.spice cells/ldo_pass.sp $@

# Layout pictures for doc/
pictures: gds
	@set -e; for script in layout/*_png.py; do $(KLAYOUT) $$script; done
