# ==============================================================================
# Makefile   Build, simulate and test bosbeatamp
# ==============================================================================

SHELL   := /bin/bash
BUILD   := build
LEAVES  := bba_bias bba_coupling bba_gmr bba_ota bba_filter_rc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

export TMPDIR ?= /tmp

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
