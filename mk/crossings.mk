# Block benches at the crossings of the corners, run outside CI

CROSSINGS_CONFIG := crossings/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot slow_passives_low fast_passives_high
CROSSING_RUNS ?= tuning sampler injection@ratio=16 vreg dac injection@ratio=12
CROSSINGS_DIR := build/crossings
CROSSING_LOGS := $(foreach run,$(CROSSING_RUNS),$(foreach corner,$(CROSSING_CORNERS),$(CROSSINGS_DIR)/$(run).$(corner).log))

.PHONY: crossings crossings-summary

# One bench at one crossing a target, so make -j runs them side by side. A
# failed run is kept with its exit status, because the record keeps misses.
crossings: cosim $(CROSSING_LOGS)
	@$(MAKE) --no-print-directory crossings-summary

$(CROSSINGS_DIR)/%.log:
	@mkdir -p $(CROSSINGS_DIR)
	@run=$(firstword $(subst ., ,$*)); corner=$(lastword $(subst ., ,$*)); \
	bench=$${run%%@*}; at=$$(case $$run in *@*) echo "--at $${run#*@}";; esac); \
	echo "== signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$at"; \
	signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$at --out $(CROSSINGS_DIR)/runs/$* > $@.part 2>&1; \
	status=$$?; echo "exit status $$status" >> $@.part; mv $@.part $@; tail -n 4 $@

# print every figure line of the crossing logs, misses and failed runs too
crossings-summary:
	@for log in $(CROSSING_LOGS); do \
	  echo "== $$log"; grep -E " = |missed|met|error|failed|exit status" $$log | tail -n 40; \
	done
