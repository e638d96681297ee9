# beta of the model bench against the injection bench's, outside CI

# signoff run folders that hold both benches' runs, the CI run's by default
AGREEMENT_RUNS ?= build/signoff/ilcm

.PHONY: beta-agreement

beta-agreement:
	@$(PYTHON) -m benches.beta_agreement $(AGREEMENT_RUNS)
