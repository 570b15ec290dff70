# alcvtref: `make` builds the netlists and runs the main job (the trimmed Vref curve at the
# typical corner, with the code the trim procedure picks); `make test` is what CI runs.

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Cells netlisted one after another (parallel xschem runs can cut a netlist).
CELLS := core startup v25gen vsum buf ready vtx trim tsd_ladder tsd_comp tsd_filt
NETLISTS := $(CELLS:%=build/netlist/%.spice)
# Three runs a core: signoff shares its jobs out among the planted faults, which run side by side,
# and at one a core the trim sweep's fault ran its five corners two at a time (1017 s of 2697).
SIGNOFF_JOBS ?= $(shell echo $$((3 * $$(nproc))))
YIELD_JOBS ?= $(shell nproc)

.PHONY: all netlist layout extracted rules main test pytest signoff pending trim-sch tsd-blocks crossings plots procedure yield budget clean
all: main

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/*.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" -o build/netlist $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/netlist/core.spice: cells/vtx.sch cells/trim.sch

# The core (vtx + trim) drawn from its netlist with the kit's PCells; the GDS stays in build/.
# Each run gets its own TMPDIR: the kit's PCell library writes its preprocessed modules to fixed
# names there, so two builds side by side (the faults' copies) broke each other (failures.md 42).
KLAYOUT := TMPDIR=$$(mkdir -p build/tmp && mktemp -d -p $(CURDIR)/build/tmp) \
  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py build/netlist/core.spice
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/core.py
	@test -s $@ || { echo "layout/core.py wrote no $@"; exit 1; }

# The core's extraction for simulation: Magic's (signoff extract), with each device's parallel
# fingers merged into one instance, so the benches run at schematic speed.
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds build/netlist/core.spice layout/merge_fingers.py
	signoff extract signoff/extract/core_magic.toml core
	python3 layout/merge_fingers.py build/extracted/core.spice $@

doc/core_layout.png: build/layout/core.gds layout/png.py
	$(KLAYOUT) -rd GDS=$< -rd PNG=$@ -r layout/png.py

# Own rule scripts on the drawn core: LU.b on every part of N+, and the wide-metal spacing.
rules: build/layout/core.gds
	python3 rules/lu_b.py $< core
	python3 rules/metal_space.py $< core

# The trim array and the shutdown ladder are typed out by their generators; the committed
# cells/trim.sch and cells/tsd_ladder.sch are their output.
trim-sch:
	python3 cells/trim_gen.py
	python3 cells/tsd_ladder_gen.py

# Main job: the production trim procedure at tt, then Vref from -40 to 125 C at its code.
main: netlist layout extracted
	signoff sim signoff/alcvtref.toml trim --corner tt --out build/main
	@echo "---- VREF against temperature, tt, schematic, at the procedure's code (T in C, VREF in V) ----"
	@cat build/main/spec/trim/tt/trim_curve.txt

# The specification's crossings, outside CI: each block's shortest bench at the three crossing
# corners of signoff/crossings/, and the trim sweep at the two passive crossings (doc/crossings.md).
CROSSING_CONFIG := signoff/crossings/alcvtref_crossings.toml
CROSSING_BENCHES := vtxloop zerostart iref xvthn loop
crossings: netlist layout extracted
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner fast_hot_low,ss_bcs,ff_wcs -j 3 \
	    --out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.log; \
	done
	signoff sim $(CROSSING_CONFIG) trimsweep --corner ss_bcs,ff_wcs --samples 0 -j 2 \
	  --out build/crossings/trimsweep 2>&1 | tee build/crossings/trimsweep.log

pytest:
	python3 -m pytest -q tests

pending:
	@echo "---- signoff/pending: rows not met yet and parts not built yet ----"
	@cat signoff/pending

# CI: netlists and layout, the project's own tests and rule scripts, then the sign-off of every
# configuration in signoff/; fails on SIGNOFF FAIL or ERROR.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: netlist layout extracted pytest rules
	@$(MAKE) --no-print-directory pending
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j $(SIGNOFF_JOBS) $$config 2>&1 | tee build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# The thermal sense's block decks at tt, outside CI: the kit's own .spiceinit finds the corner
# libraries under $(PDK_ROOT) and loads its compiled models; each deck's output in build/tsd_blocks/.
TSD_DECKS := tsd_ladder tsd_comp tsd_filt
tsd-blocks: $(TSD_DECKS:%=build/netlist/%.spice)
	@mkdir -p build/tsd_blocks
	set -o pipefail; for deck in $(TSD_DECKS); do \
	  SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice ngspice -b benches/blocks/$$deck.sp \
	    2>&1 | tee build/tsd_blocks/$$deck.log || exit 1; \
	done

# The procedure's target chord slope from the typical model (written into model/procedure.py).
procedure: netlist layout extracted
	signoff sim signoff/alcvtref.toml model --corner tt --samples 0 --out build/procedure
	python3 model/set_target.py build/procedure/spec/model/tt/command.log

# Trim yield of the model over mismatch samples at tt, outside CI (about 60 s a sample on one core).
YIELD_SAMPLES ?= 300
yield: netlist layout extracted
	@mkdir -p build/yield
	signoff sim signoff/alcvtref.toml model --corner tt --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) \
	  --out build/yield/run > build/yield/run.log 2>&1 || true
	set -o pipefail; python3 model/yield_report.py build/yield/run/spec/model --csv build/yield/samples.csv \
	  --terms build/yield/terms.csv | tee build/yield/report.txt

# Error budget from the yield samples and the model bench's corner runs of the last signoff run.
budget:
	set -o pipefail; python3 model/budget.py build/yield/terms.csv build/signoff/alcvtref/spec/model | tee build/yield/budget.md

# datasheet plots from the last signoff run and the yield samples
plots:
	python3 doc/plots.py build/signoff/alcvtref/spec --yield build/yield/samples.csv --out doc

clean:
	rm -rf build
