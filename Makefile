export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

BUILD := build
CELLS := swo_pair swo_tail swo_bank swo_buf
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

.PHONY: all cells deps test wake signoff clean
all: cells seq ladders layout

# XSCHEM NETLISTS
cells: $(CELLS:%=$(BUILD)/cells/%.spice)

# Parallel xschem runs can exit with no netlist unless HOME has .xschem and undo stays in memory.
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $(abspath $<)
	@grep -q '^\.subckt $*' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

include $(wildcard mk/*.mk)

# CHECKS
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

test: deps all
	$(PYTHON) -m pytest -q

# Wake of the whole macro at the typical corner, with its figures.
wake: all
	signoff sim signoff/laotaperosc.toml wake --corner tt

SIGNOFF_CONFIGS := signoff/laotaperosc.toml signoff/swo_pair.toml signoff/swo_tail.toml signoff/swo_bank.toml

signoff: all
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
