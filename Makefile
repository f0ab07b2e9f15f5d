SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS_CONFIG := benches/blocks/blocks.toml
BLOCKS := $(shell sed -n 's/^deck = "benches\/blocks\/\(.*\)\.sp"/\1/p' $(BLOCKS_CONFIG))
CROSSINGS := ss_hot ff_hot_low ff_cold sf_cold fs_hot tt_wcs tt_bcs
MACRO_BENCHES := function wake access sensing retention sleep energy
GENERATED_CELLS := $(addprefix build/cells/,$(addsuffix .spice,melwake atd timing rowdec header dout))

.PHONY: build update sim test pytest signoff cpu figures plots flow model blocks crossings band search \
  band-fine we-band we-band-fine clean

build: build/sequencer.spice $(GENERATED_CELLS) build/benches/.done build/benches/model/.done \
  build/layout/column.mag

include flow/sequencer.mk

build/cells/melwake.spice: cells/gen_melwake.py
	@mkdir -p build/cells
	$(PYTHON) cells/gen_melwake.py $@

build/cells/atd.spice build/cells/timing.spice &: cells/gen/control.py
	@mkdir -p build/cells
	$(PYTHON) cells/gen/control.py build/cells

build/cells/rowdec.spice build/cells/header.spice build/cells/dout.spice: build/cells/%.spice: cells/gen/%.py cells/gen/dev.py
	@mkdir -p build/cells
	cd cells/gen && $(PYTHON) $*.py > ../../$@

build/layout/column.mag: layout/column.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl </dev/null

build/benches/.done: benches/gen_benches.py melwake/stimulus.py
	@mkdir -p build/benches
	$(PYTHON) benches/gen_benches.py build/benches
	@touch $@

build/benches/model/.done: benches/model/gen_decks.py benches/gen_benches.py melwake/stimulus.py \
  melwake/model_bench.py cells/gen_melwake.py
	@mkdir -p build/benches/model
	$(PYTHON) benches/model/gen_decks.py build/benches/model
	@touch $@

# copies the generated netlists and decks over the committed ones, which signoff's [[rebuilt]]
# then compares with every build
update: build
	cp $(GENERATED_CELLS) cells/
	cp build/benches/*.sp build/benches/*.expect build/benches/*.windows benches/
	cp build/benches/model/*.sp benches/model/

sim: build
	$(SIGNOFF) sim signoff/melwake.toml function --corner tt

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

cpu:
	$(PYTHON) -m melwake.cputable build/signoff/melwake/spec

# the datasheet's table of figures, from the last sign-off run
figures:
	$(PYTHON) -m melwake.figtable build/signoff/melwake/spec

# the datasheet's plots, each from a run made here
plots: build
	@mkdir -p build/plots
	git describe --always --dirty > build/plots/commit
	$(SIGNOFF) sim signoff/melwake.toml wake --corner tt --out build/plots/wake_tt
	$(SIGNOFF) sim signoff/melwake.toml sensing --corner ss_cold --out build/plots/sensing_ss_cold
	$(SIGNOFF) sim signoff/melwake.toml sa_offset --corner ss_cold --samples 50 -j $(JOBS) \
	  --out build/plots/sa_offset
	$(PYTHON) -m melwake.plots build/plots doc
	$(SIGNOFF) extract signoff/column.toml column
	$${PYTHON_EXE:-python3} layout/plot_column.py build/extracted/column.gds doc/column_layout.png

# the sequencer through ORFS, and the flow bench's figures from its reports
flow:
	flow/run.sh build/flow
	$(PYTHON) -m melwake.flow build/flow

# the model bench at one corner (CI runs it at tt)
model: build
	$(SIGNOFF) sim signoff/melwake.toml model --corner $(CORNER) --out build/model/$(CORNER)

# block benches at one corner, and at every crossing of the specification's ranges
blocks: build
	@mkdir -p build/blocks/$(CORNER)
	@status=0; for bench in $(BLOCKS); do \
	  $(SIGNOFF) sim $(BLOCKS_CONFIG) $$bench --corner $(CORNER) > build/blocks/$(CORNER)/$$bench.log 2>&1 \
	    || status=1; \
	  grep -h "^$$bench $(CORNER):" build/blocks/$(CORNER)/$$bench.log \
	    || echo "$$bench $(CORNER): no figures, see build/blocks/$(CORNER)/$$bench.log"; \
	done; exit $$status

crossings: build
	@status=0; for corner in $(CROSSINGS); do \
	  $(MAKE) --no-print-directory blocks CORNER=$$corner || status=1; \
	done; exit $$status

# the restart band at every corner and place of its rows, at the bench's step and at half of it
band: build
	$(PYTHON) -m melwake.bandruns restart_band build/band $(JOBS)

band-fine: build
	$(PYTHON) -m melwake.bandruns restart_band_fine build/band_fine $(JOBS)

# the WE band likewise
we-band: build
	$(PYTHON) -m melwake.bandruns we_band build/we_band $(JOBS)

we-band-fine: build
	$(PYTHON) -m melwake.bandruns we_band_fine build/we_band_fine $(JOBS)

# the restart search at every place of the restart band, four runs a place
search: build
	$(PYTHON) -m melwake.bandruns restart_search build/search $(JOBS)

clean:
	rm -rf build spec
