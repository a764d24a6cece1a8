PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG ?= signoff/goanna.toml
BENCH ?= response
CORNER ?= tt
BENCHES = response bandpass thd noise power startup

.PHONY: all lock tables tables-update test sim typical signoff check clean rules

all: tables typical

# copy of the locked specification; run by hand, never from CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# committed tables are compared with these by the sign-off run
tables:
	$(PYTHON) gmid/build_tables.py --tables build/gmid/tables

tables-update: tables
	cp build/gmid/tables/*.csv gmid/tables/

test:
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

typical:
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff:
	signoff run $(CONFIG)

check: test signoff

# LU.b and wide-line spacing, measured apart from the kit's deck
rules:
	status=0; for cell in hp_core loop_ota; do \
	  $(PYTHON) layout/rule_check.py build/gds/$$cell.gds $$cell || status=1; done; exit $$status

clean:
	rm -rf build
