# SWEEPS OUTSIDE CI
# Each writes its figures to build/sweeps/NAME.log; doc/design_notes.md records them.
# A run that misses a row still lets the others run, and the target fails at the end.
CROSSINGS := cold_high hot_low ff_wcs ss_bcs ss_bcs_hot_high ff_wcs_cold_low
WAKE_CROSSINGS := cold_high hot_low ss_bcs_hot_high ff_wcs_cold_low
SWEEPS := $(BUILD)/sweeps

.PHONY: crossings wake-mismatch wake-reltol

# The crossings run side by side, one ngspice run each.
crossings: all
	@mkdir -p $(SWEEPS)
	@for corner in $(CROSSINGS); do \
	    ( signoff sim sweeps/crossings.toml openloop tune sleep --corner $$corner \
	        --out $(SWEEPS)/crossings.$$corner > $(SWEEPS)/crossings.$$corner.log 2>&1 \
	        || echo "crossing $$corner failed" >> $(SWEEPS)/crossings.$$corner.log ) & \
	done; \
	for corner in $(WAKE_CROSSINGS); do \
	    ( signoff sim sweeps/crossings.toml wake --corner $$corner \
	        --out $(SWEEPS)/crossings.wake.$$corner > $(SWEEPS)/crossings.wake.$$corner.log 2>&1 \
	        || echo "crossing $$corner failed" >> $(SWEEPS)/crossings.wake.$$corner.log ) & \
	done; \
	wait; \
	cat $(CROSSINGS:%=$(SWEEPS)/crossings.%.log) $(WAKE_CROSSINGS:%=$(SWEEPS)/crossings.wake.%.log) > $(SWEEPS)/crossings.log; \
	cat $(SWEEPS)/crossings.log; ! grep -q "^crossing .* failed$$" $(SWEEPS)/crossings.log

wake-mismatch: all
	@mkdir -p $(SWEEPS)
	signoff sim sweeps/mismatch.toml wake --corner slow_hot --samples 8 \
	    --out $(SWEEPS)/wake-mismatch > $(SWEEPS)/wake-mismatch.log 2>&1; \
	    status=$$?; cat $(SWEEPS)/wake-mismatch.log; exit $$status

# The same slow wake at the deck's reltol of 1e-4 and at 1e-3.
wake-reltol: all
	@mkdir -p $(SWEEPS)/reltol
	sed -e 's/reltol=1e-4/reltol=1e-3/' -e 's#\.\./#$(CURDIR)/#' benches/wake.sp > $(SWEEPS)/reltol/wake_loose.sp
	signoff sim sweeps/reltol.toml wake wake_loose --corner slow \
	    --out $(SWEEPS)/wake-reltol > $(SWEEPS)/wake-reltol.log 2>&1; \
	    status=$$?; cat $(SWEEPS)/wake-reltol.log; exit $$status
