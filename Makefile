# ----------------------------------------------------------------------------
# Makefile  clockpipe build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all tables test check signoff convert crossings mismatch mismatch_split model_long plots kick sine clean
all: tables rtl

include mk/rtl.mk mk/flow.mk

# gm/ID and delay tables from ngspice sweeps at the four corners
tables: build/tables/summary.txt build/tables/delays.txt

build/tables/summary.txt: scripts/tables.py
	$(PYTHON) scripts/tables.py

build/tables/delays.txt: scripts/delays.py scripts/tables.py
	$(PYTHON) scripts/delays.py

test: rtl extract
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, limits files excepted
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, because the
# extracted residue runs of both would otherwise follow one another.
signoff: rtl extract
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config > build/logs/$$name.log"; \
	    signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; cat build/logs/$${entry#*:}.log; \
	done; exit $$status

check: tables test signoff

# whole converter at typical, codes printed
CONVERT_RUN := build/signoff/clockpipe.sim.convert/spec/convert/tt

convert: rtl extract
	signoff sim signoff/clockpipe.toml convert --corner tt
	cat $(CONVERT_RUN)/post.log

# stage-1 MDAC drawing, its four GDS files and a picture of the whole
LAYOUT_GDS := $(addprefix build/gds/,ota_full.gds cmfb_full.gds mdac_full_network.gds mdac_full.gds)

.PHONY: layout layout_picture extract
layout: $(LAYOUT_GDS)

# Magic's extraction of the drawn cells (signoff extract), with the parallel
# fingers of each transistor joined as one instance: the netlists that the
# benches simulate
MERGED := $(addprefix build/merged/,ota_full.spice cmfb_full.spice mdac_full_network.spice mdac_full.spice)

extract: $(MERGED)

$(MERGED) &: $(LAYOUT_GDS) layout/extract.toml scripts/merge_fingers.py
	signoff extract layout/extract.toml
	@mkdir -p build/merged
	for cell in $(basename $(notdir $(MERGED))); do \
	    $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

$(LAYOUT_GDS) &: layout/mdac_full.py
	$(PYTHON) layout/mdac_full.py build/gds

layout_picture: doc/mdac_full_layout.png

doc/mdac_full_layout.png: layout/mdac_full_picture.py build/gds/mdac_full.gds
	klayout -zz -r layout/mdac_full_picture.py -rd gds=build/gds/mdac_full.gds -rd png=$@

clean:
	rm -rf build

# the model's longer records at every corner, outside CI
model_long: rtl extract
	signoff sim long/model.toml model_long

# datasheet curves from the typical-corner run folders of the last sign-off run
plots:
	$(PYTHON) scripts/plots.py

# block benches at the corner crossings, outside CI (about an hour on 6 cores)
crossings:
	$(PYTHON) scripts/crossings.py

# fixed-seed mismatch runs, outside CI (about 265 CPU-minutes)
mismatch:
	signoff sim long/mismatch.toml mismatch_mdac --corner tt --samples 30
	signoff sim long/mismatch.toml mismatch_trips --corner tt --samples 30

# the MDAC mismatch run once for each part alone, outside CI (about 30
# CPU-minutes a part)
MISMATCH_PARTS := capacitors ota switches all

mismatch_split:
	for part in $(MISMATCH_PARTS); do \
	    signoff sim long/mismatch_split.toml mismatch_split --corner tt --samples 30 -j 3 -D part=$$part \
	        --out build/signoff/mismatch_split-$$part || exit 1; \
	done

# the flash comparator's kick into stage 6 through one strobe, at ss_cold,
# outside CI
kick:
	signoff sim long/kick.toml kick --corner ss_cold

# a 64-sample coherent sine near Nyquist through the whole converter, stage 1
# extracted, four ngspice runs at a time, at tt and then ss_hot, outside CI.
# Each corner keeps its own folder, because signoff sim empties the one it is
# given.
# The model's figures on the same inputs come from the parameters that the
# model bench of the last `make signoff` wrote at that corner, and that run
# must be there.
SINE_MODEL = build/signoff/clockpipe/spec/model
sine: rtl extract
	signoff sim long/sine.toml sine --corner tt --out build/signoff/sine-tt
	signoff sim long/sine.toml sine --corner ss_hot --out build/signoff/sine-ss_hot
	SIGNOFF_DIR=build/signoff/sine-tt/spec/sine/tt SIGNOFF_VDD=1.8 \
	  $(PYTHON) -m measure.sine --tables-only --model-params $(SINE_MODEL)/tt/model/sine.params
	SIGNOFF_DIR=build/signoff/sine-ss_hot/spec/sine/ss_hot SIGNOFF_VDD=1.7 \
	  $(PYTHON) -m measure.sine --tables-only --model-params $(SINE_MODEL)/ss_hot/model/sine.params
