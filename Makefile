PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LEAVES := cenota_buffer cenota_array cenota_outstage cenota_cmfb cenota_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BLOCKS := buffer outstage array cmfb bias

.PHONY: all netlists layout extracted rules figures sweep blocks crossings review unit signoff test clean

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

# typical code sweep, eight cutoffs
sweep: netlists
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
