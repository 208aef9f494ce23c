# piarxtia
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := trim eye bw zin noise op supply power model dcoc cid settle
JOBS ?= $(shell nproc)
# Drawn leaves, one script each in layout/
LEAVES := frontend postamp bias buffer reffilter dcoc

.PHONY: setup typical test unit signoff pending gmid sizing plots corners clean

# Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest gdstk

# Main job: every bench once at the typical corner, without mismatch samples, side by side
typical: setup layout model
	@mkdir -p build/typical
	@rm -f build/typical/*.log build/typical/status
	@printf '%s\n' $(TYPICAL) | xargs -P $(JOBS) -I BENCH sh -c \
		'signoff sim signoff/piarxtia.toml BENCH --corner tt --samples 0 > build/typical/BENCH.log 2>&1; echo "BENCH $$?" >> build/typical/status'
	@for bench in $(TYPICAL); do \
		echo "== $$bench"; grep -E "^($$bench tt[: ]|row )" build/typical/$$bench.log; \
	done
	@failed=$$(awk '$$2 != 0 {print $$1}' build/typical/status); \
		test $$(wc -l < build/typical/status) -eq $(words $(TYPICAL)) || { echo "a bench gave no status"; exit 1; }; \
		test -z "$$failed" || { echo "benches with a missed or unmeasured row: $$failed (logs in build/typical)"; exit 1; }

# Tests: unit tests, then every sign-off configuration
test: setup unit signoff pending

unit: layout
	$(PYTHON) -m pytest -q tests

# The chain's configuration on every core, and beside it the drawn leaves' own, one after another on two cores,
# so that they fill the cores that the chain's faults leave idle; each run's output is printed when it ends
CHAIN := signoff/piarxtia.toml
LEAF_CONFIGS := $(filter-out $(CHAIN),$(CONFIGS))

signoff:
	@$(MAKE) --no-print-directory -O -j 2 signoff-chain signoff-leaves

.PHONY: signoff-chain signoff-leaves
signoff-chain:
	@echo "== signoff run $(CHAIN)"
	@signoff run $(CHAIN)

signoff-leaves:
	@for config in $(LEAF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j 2 $$config || exit 1; \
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
	@for leaf in $(LEAVES); do $(PYTHON) layout/$$leaf.py || exit 1; done

layout-plots: layout
	@for leaf in $(LEAVES); do \
		$(PYTHON_EXE) layout/plot.py build/gds/$$leaf.gds doc/plots/$${leaf}_layout.png || exit 1; \
	done

clean:
	rm -rf build .pytest_cache
