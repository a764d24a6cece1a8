VENV = build/venv
PYTHON = $(VENV)/bin/python
PACKAGES = numpy scipy pytest matplotlib gdstk klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG ?= signoff/goanna.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= response
CORNER ?= tt
BENCHES = response bandpass thd noise power startup

.PHONY: all venv lock tables tables-update test sim typical crossings mismatch datasheet layout rules signoff check clean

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
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# each block's shortest bench and the model at the crossings, outside CI; writes doc/crossings.md
# (CROSSINGS=--keep-wide leaves the 200-sample section as it was recorded)
crossings: layout
	$(PYTHON) benches/crossings.py $(CROSSINGS)

# only the 200 mismatch samples at slow and fast; rewrites their section of doc/crossings.md
mismatch: layout
	$(PYTHON) benches/crossings.py --mismatch

# datasheet curves into doc/ and the ENG burst against the transistors at tt, outside CI
datasheet: layout
	$(PYTHON) benches/datasheet.py $(if $(ONLY),--only $(ONLY))

layout: $(PYTHON)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devices.py
	$(PYTHON) layout/draw.py

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test tables layout rules signoff

# LU.b and wide-line spacing, measured apart from the kit's deck
rules: $(PYTHON)
	status=0; for cell in hp_core loop_ota; do \
	  $(PYTHON) layout/rule_check.py build/gds/$$cell.gds $$cell || status=1; done; exit $$status

clean:
	rm -rf build
