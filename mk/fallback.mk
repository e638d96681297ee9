# The specification's fallback for the loop (ILCM_LOOP_FALLBACK=1): a
# behavioural settling run fitted to the corner, then the whole transistor
# deck started in lock. It stands in for the whole settling run on a
# machine where that takes over 30 minutes a corner; CI runs the whole one.
# Results go to build/fallback, a log a corner and ratio, with their exit
# status, because the record keeps misses.

FALLBACK_DIR := build/fallback
FALLBACK_RUNS := $(foreach corner,tt slow fast,$(foreach ratio,12 16,$(FALLBACK_DIR)/$(corner)_$(ratio).log))

.PHONY: loop-fallback

loop-fallback: cosim gds $(FALLBACK_RUNS)
	@for log in $(FALLBACK_RUNS); do echo "== $$log"; grep -E "^loop |^row |exit status" $$log; done

$(FALLBACK_DIR)/%.log:
	@mkdir -p $(FALLBACK_DIR)
	@corner=$(word 1,$(subst _, ,$*)); ratio=$(word 2,$(subst _, ,$*)); \
	echo "== ILCM_LOOP_FALLBACK=1 signoff sim signoff/ilcm.toml loop --corner $$corner --at ratio=$$ratio"; \
	ILCM_LOOP_FALLBACK=1 signoff sim signoff/ilcm.toml loop --corner $$corner --at ratio=$$ratio \
	  --out $(FALLBACK_DIR)/runs/$* > $@.part 2>&1; \
	status=$$?; echo "exit status $$status" >> $@.part; mv $@.part $@; tail -n 4 $@
