# Logic co-simulation and behavioural loop

COSIM_DIR := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/ilcm_cosim.so
COSIM_SOURCES := rtl/cosim/ilcm_cosim.v $(sort $(wildcard rtl/*.sv))
COSIM_SHIM := rtl/cosim/verilator_shim.cpp
NGSPICE_SHIM_DIR := $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

.PHONY: cosim behavioural

cosim: $(COSIM_LIBRARY)

# vlnggen takes the first shim on sourcepath, so the build folder's own
# .spiceinit puts the project's shim ahead of the one from ngspice. vlnggen
# exits 0 even when Verilator fails, hence the test for the library. The
# inner make of Verilator's build gets no flags of the outer make, so that
# under make -s it still echoes the compile line that the shim check reads.
$(COSIM_LIBRARY): $(COSIM_SOURCES) $(COSIM_SHIM) mk/cosim.mk
	@test -f $(NGSPICE_SHIM_DIR)/ngspice/cosim.h || { echo "ngspice shim headers not found in $(NGSPICE_SHIM_DIR)"; exit 1; }
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/shim
	cp $(COSIM_SHIM) $(NGSPICE_SHIM_DIR)/verilator_main.cpp $(COSIM_DIR)/shim/
	ln -s $(NGSPICE_SHIM_DIR)/ngspice $(COSIM_DIR)/shim/ngspice
	echo 'setcs sourcepath = ( $(abspath $(COSIM_DIR)/shim) $$sourcepath )' > $(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && MAKEFLAGS= MFLAGS= ngspice vlnggen -- --top-module ilcm_cosim $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	@test -f $@ || { tail -30 $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no $@"; exit 1; }
	@grep -q "shim/verilator_shim.cpp" $(COSIM_DIR)/vlnggen.log || { echo "vlnggen did not take the project shim"; exit 1; }
	@echo "built $@"

behavioural: $(COSIM_LIBRARY)
	python3 -m benches.behavioural
