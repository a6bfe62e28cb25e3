# hydrofilter
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := ac hd3 noise startup function

.PHONY: all setup filter test pytest signoff clean

all: filter

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# whole filter at the typical corner, schematic
filter: setup
	@for bench in $(MAIN_BENCHES); do \
		$(SIGNOFF) sim signoff/hydrofilter.toml $$bench --corner tt || exit 1; \
	done

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
