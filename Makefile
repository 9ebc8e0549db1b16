CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := psrr_high psrr_low loop ffamp_loop regulation load_step iq ripple startup
export PDK_ROOT ?= /opt/pdk

.PHONY: typical test signoff pending

# Every bench of the regulator at the typical corner, figures only
typical:
	@set -e; for bench in $(BENCHES); do \
	  signoff sim signoff/bodvane.toml $$bench --corner typical --samples 0; \
	done

# Whole sign-off on every configuration, then the open items
test: pending signoff

signoff: build
	@set -e; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "$$config: verdict is not PASS or OPEN"; exit 1; }; \
	done

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

build:
	mkdir -p build
