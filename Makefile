# piarxtia
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := trim eye bw zin noise power

.PHONY: setup typical test unit signoff pending gmid sizing plots corners clean

# Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest gdstk

# Main job: the whole circuit at the typical corner
typical: setup layout model
	@for bench in $(TYPICAL); do \
		signoff sim signoff/piarxtia.toml $$bench --corner tt || exit 1; \
	done

# Tests: unit tests, then every sign-off configuration
test: setup unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# One bench at every corner, for example make corners BENCH=bw
corners: layout
	@test -n "$(BENCH)" || { echo "usage: make corners BENCH=name"; exit 2; }
	@for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim signoff/piarxtia.toml $(BENCH) --corner $$corner || exit 1; \
	done

# Benches at the crossings of the corners and the trim over mismatch, outside CI,
# for example make crossings CROSSINGS_FLAGS="--jobs 2 --schematic"
.PHONY: crossings mismatch

crossings: setup layout
	$(PYTHON) tools/crossings.py $(CROSSINGS_FLAGS)

mismatch: setup layout
	$(PYTHON) tools/mismatch.py $(MISMATCH_FLAGS)

# Long PRBS eyes and a bit-error estimate through the model, recorded in doc/records.md
.PHONY: eye-long ber

eye-long: setup layout model
	$(PYTHON) tools/records.py eye-long $(RECORDS_FLAGS)

ber: setup layout model
	$(PYTHON) tools/records.py ber $(RECORDS_FLAGS)

# Every figure at every corner, trimmed and at code 8, into the datasheet
.PHONY: figures
figures: setup layout model
	$(PYTHON) tools/figures.py

# Generated design data
gmid:
	$(PYTHON) tools/gmid.py generate

sizing:
	$(PYTHON) tools/sizing.py

plots: setup layout model
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py

# Drawn cells and the compiled model, which sign-off reads, and the layout plots
.PHONY: layout layout-plots model
signoff: layout model

model: build/model/piarxtia.osdi

build/model/piarxtia.osdi: model/piarxtia.va
	mkdir -p build/model
	openvaf model/piarxtia.va -o $@

layout: setup
	$(PYTHON) layout/core.py

layout-plots: layout
	$(PYTHON_EXE) layout/plot.py build/gds/frontend.gds doc/plots/frontend_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/postamp.gds doc/plots/postamp_layout.png

clean:
	rm -rf build .pytest_cache
