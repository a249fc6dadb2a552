PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LEAVES := cenota_buffer cenota_array cenota_outstage cenota_cmfb cenota_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BLOCKS := buffer outstage array cmfb bias ota

.PHONY: all netlists layout extracted rules figures schematic-figures datasheet-figures datasheet-table sweep blocks crossings review model model-tb model-records two-tone long-transient unit signoff test clean

all: netlists sweep

netlists: $(NETLISTS)

# xschem leaves as subcircuits
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $<
	@grep -q '^\.subckt $* ' $@ && ! grep -q 'IS MISSING' $@ || { echo "bad netlist $@"; rm -f $@; exit 1; }

# drawn OTA, GDS only
layout: build/layout/cenota_ota.gds

build/layout/cenota_ota.gds: layout/cenota_ota.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cenota_ota.tcl > magic.log 2>&1
	@test -s $@ || { echo "no GDS from layout/cenota_ota.tcl, see build/layout/magic.log"; exit 1; }

# the extracted OTA with the fingers of each device merged, for the ladder benches
extracted: build/extracted/cenota_ota_merged.spice

build/extracted/cenota_ota_merged.spice: build/layout/cenota_ota.gds $(NETLISTS)
	signoff extract signoff/cenota_ota.toml cenota_ota
	python3 layout/merge_fingers.py build/extracted/cenota_ota.spice $@

# latch-up tie distance and wide-metal spacing on the OTA's GDS
rules: build/layout/cenota_ota.gds
	$(KLAYOUT_PYTHON) layout/rule_check.py build/layout/cenota_ota.gds cenota_ota

# the committed layout figure
figures: build/layout/cenota_ota.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/cenota_ota.gds doc/figures/cenota_ota_layout.png

# the leaf schematics as figures, in SVG because xschem prints PNG only to an X display
SCHEMATIC_FIGURES := $(LEAVES:%=doc/figures/%_schematic.svg)

schematic-figures: $(SCHEMATIC_FIGURES)

doc/figures/%_schematic.svg: xschem/%.sch xschem/plot_schematic.py
	python3 xschem/plot_schematic.py $< $@

# datasheet curves and characteristics from the sign-off runs under SIGNOFF_TREE
SIGNOFF_TREE ?= build/signoff
CORNERS ?= tt,ss,ff
TWO_TONE ?= $(SIGNOFF_TREE)/cenota/spec/model/tt/model_spectrum.dat
datasheet-figures:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --user --quiet matplotlib
	python3 doc/plots.py $(SIGNOFF_TREE) --corners $(CORNERS) --two-tone $(TWO_TONE)

datasheet-table:
	python3 doc/characteristics.py --run signoff/cenota.toml=$(SIGNOFF_TREE)/cenota \
	  --run signoff/cenota_ota.toml=$(SIGNOFF_TREE)/cenota_ota

# typical code sweep, eight cutoffs
sweep: netlists extracted
	signoff sim signoff/cenota.toml sweep --corner tt

# block testbenches at tt
blocks: netlists
	@for block in $(BLOCKS); do \
	  signoff sim benches/crossings.toml $${block}_tb --corner tt || exit 1; \
	done

# block testbenches at tt and the crossings, ladder benches at the crossings, the 1 ms start-up at
# ss and ff; outside CI, and a miss does not stop the other runs
CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs
crossings: netlists extracted
	@failed=0; \
	for corner in tt $(CROSSINGS); do \
	  for block in $(BLOCKS); do signoff sim benches/crossings.toml $${block}_tb --corner $$corner || failed=1; done; \
	done; \
	for corner in $(CROSSINGS); do \
	  for bench in cmloop startup enable; do signoff sim benches/crossings.toml $$bench --corner $$corner || failed=1; done; \
	done; \
	for corner in ss ff; do signoff sim benches/crossings.toml startup_slow --corner $$corner || failed=1; done; \
	exit $$failed

# design review runs, outside CI: the decks at tt with plain ngspice, then the release from vdd
# on the sign-off netlists at tt, ss and ff
REVIEW := dr2_states dr4_temperature dr6_ota_noise dr7_branches
review: netlists extracted
	@mkdir -p build/review
	@cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/review/
	@for deck in $(REVIEW); do \
	  ( cd build/review && ngspice -b $(CURDIR)/benches/review/$$deck.sp > $$deck.log 2>&1 ) \
	    || { echo "review run $$deck failed, see build/review/$$deck.log"; exit 1; }; \
	  echo "== $$deck"; grep -E '^[a-z][a-z0-9_]* = |^  |^state' build/review/$$deck.log; \
	done
	signoff sim benches/review/review.toml dr2_from_vdd

# MODEL
# The model bench runs the transistor simulations, writes the parameters and runs the model's
# testbench; signoff empties its run folder each time, so what a record needs is copied out.
MODEL_RUN := build/signoff/cenota.sim.model/spec/model
MODEL_SOURCES := model/cenota_measure.sv model/cenota.sv model/cenota_tb.sv
MODEL_CORNERS := tt ss ff

define model_bench
signoff sim signoff/cenota.toml model --corner $$corner || exit 1; \
mkdir -p build/model/$$corner; \
cp $(MODEL_RUN)/$$corner/cenota_params.sv $(MODEL_RUN)/$$corner/model_tb.log \
  $(MODEL_RUN)/$$corner/model_spectrum.dat build/model/$$corner/ || exit 1; \
cp $(MODEL_RUN)/$$corner/command.log build/model/$$corner/bench.log || exit 1
endef

# the model's testbench at tt on parameters from the transistors at tt
model: netlists extracted
	@corner=tt; $(model_bench); cat build/model/tt/model_tb.log

# the testbench alone on a parameter file, by default the last one from `make model`
MODEL_PARAMS ?= build/model/tt/cenota_params.sv
MODEL_CODE ?= 4
model-tb:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/cenota_tb.vvp $(MODEL_PARAMS) $(MODEL_SOURCES)
	@vvp -n build/model/cenota_tb.vvp +code=$(MODEL_CODE) > build/model/cenota_tb.log; \
	  status=$$?; cat build/model/cenota_tb.log; exit $$status

# every corner, with HD3 and IM3 against drive, into doc/model-results.md; outside CI
model-records: netlists extracted
	@for corner in $(MODEL_CORNERS); do \
	  $(model_bench); \
	  iverilog -g2012 -o build/model/$$corner/cenota_tb.vvp build/model/$$corner/cenota_params.sv \
	    $(MODEL_SOURCES) || exit 1; \
	  code=$$(sed -n 's/^tone_code = //p' build/model/$$corner/bench.log); \
	  vvp -n build/model/$$corner/cenota_tb.vvp +code=$$code +records \
	    > build/model/$$corner/records.log || exit 1; \
	done
	python3 doc/model_results.py build/model doc/model-results.md

# TWO TONES AND LONG TRANSIENTS
# Outside CI. Each bench bisects the code table as the trim does, then runs its transient.
TONE_RUNS := build/signoff/tone_runs.sim
RECORD_COMMIT = $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')

# IM3 of 60 Hz and 80 Hz on the extracted ladder at tt, kept beside the model records, and
# doc/model-results.md written again when those are there
two-tone: netlists extracted
	@mkdir -p build/model/tt
	@echo "$(RECORD_COMMIT)" > build/model/tt/two_tone.commit.new
	signoff sim benches/tone_runs.toml two_tone --corner tt
	cp $(TONE_RUNS).two_tone/spec/two_tone/tt/command.log build/model/tt/two_tone.log
	@mv build/model/tt/two_tone.commit.new build/model/tt/two_tone.commit
	@commit=$$(sed -n 's/^These records were made by `make model-records` on commit \([^.]*\)\. .*/\1/p' doc/model-results.md); \
	if [ -f build/model/ff/records.log ] && [ -n "$$commit" ]; then \
	  python3 doc/model_results.py --model-commit "$$commit" build/model doc/model-results.md; \
	else echo "no model records in build/model: run make model-records to write doc/model-results.md"; fi

# the 0.6 s ECG-like run with mains and a 500 Hz artefact, on the sparse solver
LONG_CORNERS ?= tt
long-transient: netlists extracted
	@mkdir -p build/long
	@for corner in $(LONG_CORNERS); do \
	  commit="$(RECORD_COMMIT)"; \
	  signoff sim benches/tone_runs.toml long_transient --corner $$corner || exit 1; \
	  cp $(TONE_RUNS).long_transient/spec/long_transient/$$corner/command.log build/long/$$corner.log; \
	  echo "$$commit" > build/long/$$corner.commit; \
	done

unit:
	python3 tests/run.py

signoff: netlists extracted
	signoff run signoff/cenota_ota.toml
	signoff run signoff/cenota.toml

# the pending list and the test summary close the log whatever the verdict
test: netlists extracted
	@python3 tests/run.py; tests=$$?; \
	$(KLAYOUT_PYTHON) layout/rule_check.py build/layout/cenota_ota.gds cenota_ota; rules=$$?; \
	signoff run signoff/cenota_ota.toml; ota=$$?; \
	signoff run signoff/cenota.toml; verdict=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	cat build/tests.summary; \
	test $$tests -eq 0 -a $$rules -eq 0 -a $$ota -eq 0 -a $$verdict -eq 0

clean:
	rm -rf build
