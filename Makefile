# polyphase-ilcm build and checks

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test lint sim logic sizing plots clean gds layout-png flow

all: cosim

-include mk/cosim.mk
-include mk/crossings.mk
-include mk/trim.mk
-include mk/fallback.mk
-include mk/agreement.mk
-include mk/band_hop.mk

# unit tests of the measurement code and the logic
test: cosim
	$(PYTHON) -m pytest -v tests

# lint the logic
lint:
	verilator --lint-only -Wall -Irtl $(wildcard rtl/*.sv) --top-module ilcm_ctrl

# locked loop at the typical corner, ratio 16
SIM_OUT := build/sim
SIM_LOG := $(SIM_OUT)/spec/loop/tt_ratio_16.0/command.log

# The bench writes its progress to its command.log, and signoff prints only
# the figures at the end, so follow that log while the bench runs.
sim: cosim gds
	@rm -rf $(SIM_OUT) $(SIM_OUT).log; mkdir -p $(dir $(SIM_OUT))
	@echo "== signoff sim signoff/ilcm.toml loop --corner tt --at ratio=16 (progress from $(SIM_LOG))"
	@signoff sim signoff/ilcm.toml loop --corner tt --at ratio=16 --out $(SIM_OUT) > $(SIM_OUT).log 2>&1 & \
	pid=$$!; \
	while kill -0 $$pid 2>/dev/null && [ ! -f $(SIM_LOG) ]; do sleep 1; done; \
	if [ -f $(SIM_LOG) ]; then tail -n +1 --pid=$$pid -f $(SIM_LOG); fi; \
	wait $$pid; status=$$?; \
	echo "== signoff sim"; cat $(SIM_OUT).log; exit $$status

# signoff's slots for bench runs
# signoff starts the runs in the order of the rows (tuning, dnl, loop,
# model, logic, flow, then the project's rows), a run as a slot frees. With
# thirteen slots the three tuning runs and ten dnl runs start first, and all
# six loop runs start as the first ten dnl runs end; with twelve the sixth
# loop run waited for a slot until 15.9 minutes and ended the check alone
# (CI run of e144706). Twelve and sixteen copies of one deck at once on the
# eight cores took no more CPU time each than eight copies at once
# (doc/notes/ci-scheduling.md). The loop and model benches keep two ngspice
# each, at about 520 MB a run. signoff splits the slots evenly over the
# three planted faults, so the bias fault's model bench runs its three
# corners at once.
SIGNOFF_JOBS ?= 13

# the test command: build, test, sign off, list what is open
check: cosim lint test gds
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# cocotb cases of the logic around the model, in Icarus
logic:
	$(PYTHON) -m benches.logic

# the logic through the OpenROAD flow, into build/flow
flow:
	flow/run.sh build/flow

# gm/ID and delay tables from kit sweeps
sizing:
	$(PYTHON) sizing/gmid.py

# drawn ring cell
gds: build/gds/ring.gds

build/gds/ring.gds: layout/ring.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/ring.py $@

# picture of the drawn ring cell, with the kit's layer colours
layout-png: build/gds/ring.gds
	$(PYTHON_EXE) doc/layout_png.py build/gds/ring.gds doc/img/ring_layout.png

clean:
	rm -rf build

# datasheet plots from the last bench runs
plots:
	$(PYTHON) doc/plots.py
