# DRAWN CELLS
# Magic writes the GDS of swo_pair, swo_tail and swo_bank; the resistor layers it
# leaves out are added after. The GDS is never committed.
LAYOUT_CELLS := swo_pair swo_tail swo_bank
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
# KLayout's Python module, as the machine's EDA Python carries it
PYTHON_EXE ?= $(PYTHON)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/swo_cells.tcl scripts/gds_fix.py
	@mkdir -p $(BUILD)/layout
	LAYOUT_OUT=$(abspath $(BUILD)/layout) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/swo_cells.tcl > $(BUILD)/layout/magic.log 2>&1
	for gds in $(LAYOUT_GDS); do $(PYTHON_EXE) scripts/gds_fix.py $$gds || exit 1; done

# Pictures for the docs, from the built GDS.
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $^ -o doc/img

# EXTRACTED NETLISTS
# Magic's extraction gives every finger its own device. The sign-off and the model
# simulate the merged copy, with one device for each set of parallel fingers.
EXTRACTED := $(LAYOUT_CELLS:%=$(BUILD)/extracted/%.spice)
MERGED := $(LAYOUT_CELLS:%=$(BUILD)/merged/%.spice)
MODEL_CELLS := $(MERGED) $(BUILD)/cells/swo_buf.spice

.PHONY: extracted merged model

extracted: $(EXTRACTED)
merged: $(MERGED)

$(EXTRACTED) &: $(LAYOUT_GDS) $(LAYOUT_CELLS:%=$(BUILD)/cells/%.spice)
	signoff extract layout/extract.toml $(LAYOUT_CELLS) > $(BUILD)/layout/extract.log 2>&1 \
	    || { cat $(BUILD)/layout/extract.log; exit 1; }

$(BUILD)/merged/%.spice: $(BUILD)/extracted/%.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/merge_fingers.py $< -o $@

# Regenerates the shipped typical model, which is committed. MODEL_OUT writes it
# elsewhere, as the staleness test does.
MODEL_OUT ?= laotaperosc/shipped_model.json
model: $(MODEL_CELLS)
	$(PYTHON) scripts/make_model.py --cells $(MODEL_CELLS) -o $(MODEL_OUT)
