SEQ_STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
SEQ_LIBERTY := $(SEQ_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS_SPICE := $(SEQ_STDCELL)/spice/sg13g2_stdcell.spice
SEQ_BUILD := $(BUILD)/seq

.PHONY: seq seq-test

# SYNTHESIS AND SPICE
seq: $(SEQ_BUILD)/swo_seq.v $(SEQ_BUILD)/swo_seq.spice

$(SEQ_BUILD)/swo_seq.v $(SEQ_BUILD)/swo_seq.json &: rtl/swo_seq.sv scripts/seq_synth.tcl
	@mkdir -p $(SEQ_BUILD)
	SEQ_LIBERTY=$(SEQ_LIBERTY) SEQ_OUT=$(SEQ_BUILD) \
	    yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/seq_synth.tcl

$(SEQ_BUILD)/swo_seq.spice: $(SEQ_BUILD)/swo_seq.json scripts/yosys_spice.py
	$(PYTHON) scripts/yosys_spice.py $< --cells $(SEQ_CELLS_SPICE) --top swo_seq \
	    --power DVDD --ground VSS -o $@

# RTL BENCH
seq-test: tb/swo_seq_tb.sv rtl/swo_seq.sv
	@mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(SEQ_BUILD)/swo_seq_tb.vvp $^
	vvp -n $(SEQ_BUILD)/swo_seq_tb.vvp
