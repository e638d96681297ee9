# The co-simulation build fails under make -s

`make -s cosim` on a fresh clone of fba40d4 stopped with "vlnggen did not take the project shim" and exit 2, and `make cosim` on another fresh clone of the same commit built the library and passed. Both runs were made one after the other on this machine.

Cause: mk/cosim.mk checks that vlnggen compiled the project's shim by looking for `shim/verilator_shim.cpp` in vlnggen's log. That line is the compile command that the make inside Verilator's build echoes. Under `make -s`, MAKEFLAGS carries the silent flag into that inner make, so it echoes no command and the check finds nothing. The library itself was built in both runs. CI runs `make check` without -s, so CI is not affected.

Fix: mk/cosim.mk clears MAKEFLAGS and MFLAGS for the vlnggen call, so that the inner make echoes its commands whatever flags the outer make was given. `make -s cosim` then built the library and passed the shim check in the project's checkout, after the RTL was touched.
