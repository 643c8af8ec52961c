# ----------------------------------------------------------------------------
# Makefile  clockpipe build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all tables test check signoff convert crossings clean
all: tables rtl

include mk/rtl.mk

# gm/ID and delay tables from ngspice sweeps at the four corners
tables: build/tables/summary.txt build/tables/delays.txt

build/tables/summary.txt: scripts/tables.py
	$(PYTHON) scripts/tables.py

build/tables/delays.txt: scripts/delays.py scripts/tables.py
	$(PYTHON) scripts/delays.py

test: rtl
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, limits files excepted
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: tables test signoff

# whole converter at typical, codes printed
CONVERT_RUN := build/signoff/clockpipe.sim.convert/spec/convert/tt

convert: rtl
	signoff sim signoff/clockpipe.toml convert --corner tt
	cat $(CONVERT_RUN)/post.log

clean:
	rm -rf build

# block benches at the corner crossings, outside CI (about an hour on 6 cores)
crossings:
	$(PYTHON) scripts/crossings.py
