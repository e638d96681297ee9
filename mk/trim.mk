# Loop runs with the sampler trim held from the other temperature, outside CI

TRIM_CONFIG := crossings/crossings.toml
TRIM_RATIO ?= 16
TRIM_DIR := build/trim/n$(TRIM_RATIO)
TRIM_LOGS := $(foreach kind,cal held step,$(TRIM_DIR)/$(kind).tt_cold.log $(TRIM_DIR)/$(kind).tt_hot.log)

.PHONY: trim-temperature trim-temperature-summary trim-track

# Each run is a target, so make -j2 runs the two corners side by side, and
# TRIM_RATIO=12 runs the other ratio into its own folder. A
# failed run is kept with its exit status, because the record keeps misses.
trim-temperature: cosim $(TRIM_LOGS)
	@$(MAKE) --no-print-directory trim-temperature-summary

trim-temperature-summary:
	@$(PYTHON) -m benches.trim_temperature summary $(TRIM_DIR)

# loop with CAL
$(TRIM_DIR)/cal.%.log:
	@mkdir -p $(TRIM_DIR)
	@echo "== signoff sim $(TRIM_CONFIG) loop --corner $* --at ratio=$(TRIM_RATIO)"
	@signoff sim $(TRIM_CONFIG) loop --corner $* --at ratio=$(TRIM_RATIO) --out $(TRIM_DIR)/runs/cal.$* > $@.part 2>&1; \
	status=$$?; echo "exit status $$status" >> $@.part; mv $@.part $@; tail -n 4 $@

# loop with the trim that CAL found at the other temperature
$(TRIM_DIR)/held.tt_cold.log: $(TRIM_DIR)/cal.tt_hot.log
$(TRIM_DIR)/held.tt_hot.log: $(TRIM_DIR)/cal.tt_cold.log
$(TRIM_DIR)/held.%.log:
	@trim=$$($(PYTHON) -m benches.trim_temperature trim $(TRIM_DIR)/runs/cal.$(if $(filter tt_cold,$*),tt_hot,tt_cold)) || exit 1; \
	echo "== ILCM_HELD_TRIM=$$trim signoff sim $(TRIM_CONFIG) loop --corner $* --at ratio=$(TRIM_RATIO)"; \
	ILCM_HELD_TRIM=$$trim signoff sim $(TRIM_CONFIG) loop --corner $* --at ratio=$(TRIM_RATIO) --out $(TRIM_DIR)/runs/held.$* > $@.part 2>&1; \
	status=$$?; echo "exit status $$status" >> $@.part; mv $@.part $@; tail -n 4 $@

# Sampler clock delay against trim on the injection deck, with the models,
# temperature and cells of the CAL run at the same corner.
$(TRIM_DIR)/step.%.log: $(TRIM_DIR)/cal.%.log
	@run=$$(ls -d $(TRIM_DIR)/runs/cal.$*/spec/loop/*/ | head -n 1); \
	test -f "$$run/header.spice" -a -f "$$run/cells.spice" || { echo "no header and cells in $$run"; exit 1; }; \
	echo "== trim step at $*, models from $$run"; mkdir -p $(TRIM_DIR)/runs/step.$*; \
	SIGNOFF_HEADER=$(abspath .)/$$run/header.spice SIGNOFF_NETLIST=$(abspath .)/$$run/cells.spice \
	SIGNOFF_DIR=$(abspath $(TRIM_DIR))/runs/step.$* SIGNOFF_CORNER=$* SIGNOFF_RATIO=$(TRIM_RATIO) \
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $$run/header.spice) \
	$(PYTHON) -m benches.trim_step > $@.part 2>&1; \
	status=$$?; echo "exit status $$status" >> $@.part; mv $@.part $@; tail -n 4 $@

# Trim tracking in LOCKED over a temperature ramp, with tracking on and off
# (the model closed around the logic in Icarus, not a circuit)
trim-track:
	$(PYTHON) -m benches.trim_track --folder build/trim/track
