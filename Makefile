PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := cenota_buffer cenota_array cenota_outstage cenota_cmfb cenota_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists sweep test clean

all: netlists sweep

netlists: $(NETLISTS)

# xschem leaves as subcircuits
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

clean:
	rm -rf build
