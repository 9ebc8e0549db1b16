CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := psrr_high psrr_low loop ffamp_loop regulation load_step iq ripple startup release settling noise model
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out %_png.py,$(wildcard layout/*.py)))
export PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: typical test unit signoff pending gds pictures extracted datasheet-table layout-rules

# Every bench of the regulator at the typical corner, figures only
typical: gds extracted
	@set -e; for bench in $(BENCHES); do \
	  signoff sim signoff/bodvane.toml $$bench --corner typical --samples 0; \
	done

# Whole sign-off on every configuration, then the open items
test: pending unit signoff layout-rules

# Measurement code against signals with known answers
unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

# The configurations run side by side, so the blocks' checks fill the cores that the regulator's
# longest runs leave idle. Each report is printed whole once all have ended.
REPORTS := $(patsubst signoff/%.toml,build/%.signoff.txt,$(CONFIGS))

signoff: build gds extracted lef
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) $(REPORTS)
	@for report in $(REPORTS); do cat $$report; done
	@set -e; for report in $(REPORTS); do \
	  tail -n 1 $$report | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "$$report: verdict is not PASS or OPEN"; exit 1; }; \
	done

build/%.signoff.txt: signoff/%.toml FORCE
	mkdir -p build/tmp/signoff_$*
	TMPDIR=$(CURDIR)/build/tmp/signoff_$* signoff run $< > $@ 2>&1 || true

.PHONY: FORCE
FORCE:

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

build:
	mkdir -p build

# Drawn blocks, built from their scripts and never committed
gds: $(LAYOUTS)

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so KLayout runs side by side each get a folder of their own.
build/gds/%.gds: layout/%.py $(wildcard layout/common/*.py)
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) $<

# The macro is assembled from the blocks' layouts
build/gds/bodvane_ldo.gds: $(filter-out build/gds/bodvane_ldo.gds,$(LAYOUTS))

# The kit's TopMetal2 rule TM2.bR on the macro's straps, which the kit's deck does not report
layout-rules: build/gds/bodvane_ldo.gds
	python3 scripts/wide_space.py $<

# Extractions with their parallel fingers merged, simulated in the regulator
MERGED := $(patsubst %,build/extracted/ldo_%.merged.spice,pass ea bias driver)
extracted: $(MERGED) build/extracted/bodvane_ldo.merged.spice

build/extracted/ldo_%.merged.spice: build/gds/ldo_%.gds cells/ldo_%.sp scripts/merge_fingers.py
	signoff extract signoff/ldo_$*.toml ldo_$*
	python3 scripts/merge_fingers.py build/extracted/ldo_$*.spice cells/ldo_$*.sp $@

# The whole macro's extraction, merged the same way. Magic's netlist is written through a copy of
# the configuration without the merged netlist, which does not exist yet.
build/extracted/bodvane_ldo.merged.spice: build/gds/bodvane_ldo.gds build/lvs/bodvane_ldo.sp scripts/merge_fingers.py
	grep -v '^extracted = ' signoff/bodvane_ldo.toml > build/lvs/bodvane_ldo_extract.toml
	signoff extract build/lvs/bodvane_ldo_extract.toml bodvane_ldo
	python3 scripts/merge_fingers.py build/extracted/bodvane_ldo.spice build/lvs/bodvane_ldo.sp $@

# Capacitance of the nets between blocks in the assembled macro, against the core's figures
.PHONY: wire-caps
wire-caps: gds extracted
	signoff extract signoff/bodvane.toml ldo_bias ldo_ea ldo_driver ldo_pass ldo_divider ldo_ffamp --to build/extracted/blocks
	cat build/extracted/blocks/*.spice > build/extracted/blocks.spice
	python3 scripts/wire_caps.py build/extracted/bodvane_ldo.merged.spice build/extracted/blocks.spice \
	  cells/bodvane_core.sp cells/bodvane_ldo.sp

# Abstract view of the macro for placement
.PHONY: lef
lef: build/lef/bodvane_ldo.lef

build/lef/bodvane_ldo.lef: build/gds/bodvane_ldo.gds scripts/macro_lef.tcl
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/macro_lef.tcl > build/lef/magic.log 2>&1
	grep -q "PIN VOUT" $@

# The drawn macro's schematic: every block and the core with its wire estimates left out
build/lvs/bodvane_ldo.sp: cells/bodvane_ldo.sp cells/bodvane_core.sp $(wildcard cells/ldo_*.sp)
	mkdir -p build/lvs
	{ echo "* Written by make from cells/: the blocks, the core without cparasitic wire estimates, the macro"; \
	  cat $(filter cells/ldo_%,$^); grep -v cparasitic cells/bodvane_core.sp; cat cells/bodvane_ldo.sp; } > $@

# Layout pictures for doc/
pictures: gds
	@set -e; for script in layout/*_png.py; do $(KLAYOUT) $$script; done

# BEHAVIOURAL MODEL SWEEPS
# The model calibrated at typical, run away from its calibration point. Results go to
# doc/model_sweeps.rst, curves to build/model_sweeps/.
MODEL_RUN := build/model_typical/spec/model/typical
MODEL_PARAMS := $(MODEL_RUN)/bodvane_ldo.params

.PHONY: model-params model-sweeps step-train

model-params: $(MODEL_PARAMS)

$(MODEL_PARAMS): model/bodvane_ldo.va model/model_bench.py
	signoff sim signoff/bodvane.toml model --corner typical --samples 0 --out build/model_typical
	test -f $@

model-sweeps: model-params
	python3 scripts/model_sweeps.py sweeps $(MODEL_RUN)

step-train: model-params
	python3 scripts/model_sweeps.py steps $(MODEL_RUN)

# TRANSISTOR SWEEPS
# Standalone decks on the header and netlist of the typical psrr_high run, never committed
SWEEP_BASE := build/sweep_base/spec/psrr_high/typical
SWEEP_CSVS := $(addprefix build/transistor_sweeps/,rejection.csv loop_gain.csv load_step.csv line_step.csv points.csv)

.PHONY: transistor-sweeps plots

transistor-sweeps: gds extracted
	@if [ ! -f $(SWEEP_BASE)/cells.spice ] || \
	    [ -n "$$(find build/gds build/extracted cells signoff/bodvane.toml -newer $(SWEEP_BASE)/cells.spice -print -quit)" ]; then \
	  signoff sim signoff/bodvane.toml psrr_high --corner typical --samples 0 --out build/sweep_base; \
	fi
	python3 scripts/transistor_sweeps.py

$(SWEEP_CSVS) &:
	$(MAKE) transistor-sweeps

# Plots for doc/, with matplotlib kept in build/pylib
plots: $(SWEEP_CSVS)
	@test -d build/pylib/matplotlib || python3 -m pip install --target build/pylib matplotlib
	python3 scripts/plots.py

# Electrical characteristics table of doc/datasheet.rst, from the last `make test`
datasheet-table:
	python3 scripts/datasheet_table.py --run build/signoff --commit $$(git rev-parse --short HEAD)
