# hydrofilter
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac hd3 noise startup function

.PHONY: all setup filter test pytest signoff layout crossings clean

all: filter

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# whole filter at the typical corner, biquad2 from its extraction
filter: setup layout
	@for bench in $(MAIN_BENCHES); do \
		$(SIGNOFF) sim signoff/hydrofilter.toml $$bench --corner tt || exit 1; \
	done

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# biquad2 drawn from its klayout.db script
layout:
	klayout -zz -r layout/biquad2.py

# every row at the crossings of the specification's ranges, outside CI
crossings: setup layout
	@mkdir -p build
	$(SIGNOFF) run crossings/crossings.toml --only spec 2>&1 | tee build/crossings.log
	$(PYTHON) crossings/table.py build/signoff/crossings/spec/values.csv build/crossings.log doc/crossings.rst

clean:
	rm -rf build
