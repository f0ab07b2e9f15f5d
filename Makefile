SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED_BENCHES := $(addprefix benches/,$(addsuffix .sp,function wake access sensing retention sleep energy))

.PHONY: build sim test pytest signoff clean

GENERATED_CELLS := $(addprefix cells/,$(addsuffix .spice,atd timing rowdec header dout))

build: build/sequencer.spice cells/melwake.spice $(GENERATED_CELLS) $(GENERATED_BENCHES)

include flow/sequencer.mk

cells/melwake.spice: cells/gen_melwake.py
	$(PYTHON) cells/gen_melwake.py $@

cells/atd.spice cells/timing.spice &: cells/gen/control.py
	$(PYTHON) cells/gen/control.py cells

cells/rowdec.spice cells/header.spice cells/dout.spice: cells/%.spice: cells/gen/%.py cells/gen/dev.py
	cd cells/gen && $(PYTHON) $*.py > ../$*.spice

$(GENERATED_BENCHES) &: benches/gen_benches.py melwake/stimulus.py
	$(PYTHON) benches/gen_benches.py

sim: build
	$(SIGNOFF) sim signoff/melwake.toml function --corner tt

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	$(PYTHON) -m melwake.cputable build/signoff/melwake || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build spec
