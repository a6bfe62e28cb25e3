# hydrofilter
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml %.part.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac hd3 noise startup function overload model

.PHONY: all setup filter test pytest signoff layout benches crossings crossings6 sweeps clean

all: filter

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# whole filter at the typical corner, every block from its extraction, one run folder a bench
filter: setup layout benches
	@rm -rf build/filter && mkdir -p build/filter
	@pids=""; for bench in $(MAIN_BENCHES); do \
		$(SIGNOFF) sim signoff/hydrofilter.toml $$bench --corner tt --out build/filter/$$bench \
			> build/filter/$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(MAIN_BENCHES); do head -n 1 build/filter/$$bench.log; done; \
	[ $$status -eq 0 ] || { echo "a bench failed; its log is in build/filter/" >&2; exit 1; }
	@awk 'FNR <= 2 && NR > 2 { next } { print }' $(foreach bench,$(MAIN_BENCHES),build/filter/$(bench)/spec/table.md)

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout benches
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# every drawn block from its own klayout.db script, then the top level, which reads their GDS,
# then a LEF abstract of each from Magic
LAYOUT_SCRIPTS := $(filter-out layout/sky130.py layout/nmos_biquad.py layout/pmos_biquad.py layout/plot_layout.py layout/plot_macro.py layout/hydrofilter.py,$(wildcard layout/*.py)) layout/hydrofilter.py
LAYOUT_CELLS := $(basename $(notdir $(LAYOUT_SCRIPTS)))
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@for script in $(LAYOUT_SCRIPTS); do \
		echo "klayout -zz -r $$script"; \
		klayout -zz -r $$script || exit 1; \
	done
	@for cell in $(LAYOUT_CELLS); do \
		[ -f build/layout/$$cell.gds ] || continue; \
		echo "magic: build/layout/$$cell.lef"; \
		rm -f build/layout/$$cell.lef; \
		CELL=$$cell PYTHON=$(PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl \
			< /dev/null > build/layout/$$cell.lef.log 2>&1 \
			&& [ -s build/layout/$$cell.lef ] \
			|| { echo "no LEF for $$cell; see build/layout/$$cell.lef.log" >&2; exit 1; }; \
	done

# whole-filter decks written out for each top level
benches:
	$(PYTHON) -m hydrofilter.benches build/benches

# every row at the crossings of the specification's ranges, outside CI
crossings: setup layout benches
	@mkdir -p build
	$(SIGNOFF) run crossings/crossings.toml --only spec 2>&1 | tee build/crossings.log
	$(PYTHON) crossings/table.py build/signoff/crossings/spec/values.csv build/crossings.log doc/crossings.rst

# the sixth order at the same crossings, outside CI
crossings6: setup layout benches
	@mkdir -p build
	$(SIGNOFF) run crossings/crossings6.toml --only spec 2>&1 | tee build/crossings6.log
	$(PYTHON) crossings/table.py build/signoff/crossings6/spec/values.csv build/crossings6.log doc/crossings6.rst crossings/crossings6.toml

# HD3 against amplitude, noise density and start-up at tt, transistors and model, and the two-tone
# intermodulation of both versions at tt and slow_cold, outside CI
SWEEP_BENCHES := hd3_sweep noise_density startup_wave model
sweeps: setup layout benches
	@for bench in $(SWEEP_BENCHES); do \
		$(SIGNOFF) sim sweeps/sweeps.toml $$bench --corner tt --out build/sweeps/$$bench || exit 1; \
	done
	@pids=""; for config in sweeps sweeps6; do for corner in tt slow_cold; do \
		$(SIGNOFF) sim sweeps/$$config.toml imd_sweep --corner $$corner --out build/sweeps/imd_$${config}_$$corner \
			> build/sweeps/imd_$${config}_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	[ $$status -eq 0 ] || { echo "a two-tone run failed; its log is in build/sweeps/" >&2; exit 1; }
	$(PYTHON) sweeps/records.py

clean:
	rm -rf build
