VENV = build/venv
PYTHON = $(VENV)/bin/python
PACKAGES = numpy scipy pytest matplotlib gdstk klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG ?= signoff/goanna.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= response
CORNER ?= tt
BENCHES = response bandpass thd noise power startup loop_pm buffer_pm gain_pm model
ARRAY_BENCHES = response bandpass thd noise power startup loop_pm vcm_pm crosstalk
JOBS ?= 8
CORNERS = tt slow fast

.PHONY: all venv lock tables tables-update test sim typical array nodeset steps crossings mismatch datasheet layout rules signoff check clean

all: tables typical

# the system Python may refuse pip, so every Python step runs in this environment
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

venv: $(PYTHON)

# copy of the locked specification; run by hand, never from CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# committed tables are compared with these by the sign-off run
tables: $(PYTHON)
	$(PYTHON) gmid/build_tables.py --tables build/gmid/tables

tables-update: tables
	cp build/gmid/tables/*.csv gmid/tables/

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

typical: layout
	signoff sim signoff/goanna.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS)

array: layout
	signoff sim signoff/array16.toml $(ARRAY_BENCHES) --corner tt --samples 0 -j $(JOBS)

# the array benches' Newton guesses from a 20 ms power-on at tt, slow and fast, outside CI; rewrites
# benches/array_nodeset.spice and benches/array_blocks_nodeset.spice
nodeset: layout
	$(PYTHON) benches/array_nodeset.py

# 300 mV input steps on one channel and on the array, outside CI
steps: layout
	for corner in $(CORNERS); do \
	  signoff sim benches/step_single.toml step --corner $$corner --out build/steps/single_$$corner || exit 1; \
	  signoff sim benches/step_array.toml step --corner $$corner --out build/steps/array_$$corner || exit 1; done

# each block's shortest bench and the model at the crossings, outside CI; writes doc/crossings.md
# (CROSSINGS=--keep-wide leaves the 200-sample section as it was recorded)
crossings: layout
	$(PYTHON) benches/crossings.py $(CROSSINGS)

# the 200 mismatch samples at slow and fast and 40 arrays at slow; rewrites their sections of doc/crossings.md
mismatch: layout
	$(PYTHON) benches/crossings.py --mismatch
	$(PYTHON) benches/array_mismatch.py

# datasheet curves into doc/ and the ENG burst against the transistors at tt, outside CI
datasheet: layout
	$(PYTHON) benches/datasheet.py $(if $(ONLY),--only $(ONLY))

layout: $(PYTHON)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devices.py
	$(PYTHON) layout/draw.py

signoff:
	status=0; for config in $(CONFIGS); do start=$$(date +%s); signoff run $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s"; done; exit $$status

check: test tables layout rules signoff

# LU.b and wide-line spacing, measured apart from the kit's deck
rules: $(PYTHON)
	status=0; for cell in hp_core loop_ota; do \
	  $(PYTHON) layout/rule_check.py build/gds/$$cell.gds $$cell || status=1; done; exit $$status

clean:
	rm -rf build
