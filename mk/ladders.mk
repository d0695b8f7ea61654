# LINE LADDERS
LADDERS := spice/swo_line.spice spice/swo_line_uniform.spice

.PHONY: ladders
ladders: $(LADDERS)

$(LADDERS) &: scripts/make_ladders.py laotaperosc/line.py
	$(PYTHON) scripts/make_ladders.py
