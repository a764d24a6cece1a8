PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG ?= signoff/goanna.toml
BENCH ?= response
CORNER ?= tt
BENCHES = response bandpass thd noise power startup

.PHONY: all lock tables tables-update test sim typical layout signoff check clean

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

# needs gdstk in $(PYTHON)
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devices.py
	$(PYTHON) layout/draw.py

signoff:
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
