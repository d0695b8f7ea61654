export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

BUILD := build
CELLS := swo_pair swo_tail swo_bank swo_buf
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

.PHONY: all cells deps test wake signoff datasheet plots clean
all: cells seq ladders layout merged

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
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

test: deps all
	$(PYTHON) -m pytest -q

# Wake of the whole macro at the typical corner, with its figures.
wake: all
	signoff sim signoff/laotaperosc.toml wake --corner tt

SIGNOFF_CONFIGS := signoff/laotaperosc.toml signoff/laotaperosc_crossings.toml signoff/swo_pair.toml signoff/swo_tail.toml signoff/swo_bank.toml

signoff: all
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# DATASHEET AND PLOTS
# Both read a finished sign-off run in build/signoff, and RUN names it in what they write.
RUN ?= $(error set RUN to the name of the sign-off run, for example RUN="clean-clone .ci/run of 2026-12-23")
CELL_RUNS := $(foreach cell,swo_pair swo_tail swo_bank,--cell signoff/$(cell).toml $(BUILD)/signoff/$(cell)/spec/values.csv)

datasheet:
	$(PYTHON) scripts/make_datasheet.py $(BUILD)/signoff/laotaperosc/spec/values.csv \
	    --run "$(RUN), signoff run signoff/laotaperosc.toml" $(CELL_RUNS) --cell-run "$(RUN)" -o doc/datasheet.md

plots:
	$(PYTHON) scripts/make_plots.py --run $(BUILD)/signoff/laotaperosc --label "$(RUN)" -o doc/img

clean:
	rm -rf $(BUILD)
