PYTHON ?= python3
CONFIG := signoff/wisref.toml
CORNER ?= tt
BENCH ?= chop

.PHONY: all tables core test signoff sim mismatch-split crossings clean

all: tables

tables: build/gmid/nmos_l1.00.csv

build/gmid/nmos_l1.00.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py build/gmid

# The committed core and trim netlists are typed out by its sizing script; tests/test_sizing.py checks that they agree.
core:
	$(PYTHON) sizing/core.py --netlist circuits/wisref_core.sp --trim-netlist circuits/wisref_trim.sp

test: tables
	$(PYTHON) -m pytest -q tests

signoff: tables
	signoff run $(CONFIG)

# Outside CI: the mismatch spread of VOUT split by device group, recorded in doc/mismatch_split.rst
mismatch-split:
	$(PYTHON) benches/mismatch_split.py

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
