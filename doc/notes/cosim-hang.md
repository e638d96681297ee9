# Co-simulation hung after the operating point

A transient with the logic in d_cosim hung right after the initial transient solution, with or without sim_args.

Cause: the Verilator shim that ships with ngspice never hands sim_args to Verilator, so the first `$value$plusargs` raised a Verilator fatal error that deadlocked on Verilator's own mutex. The same shim also frees its Verilator context at the end of set-up, so the model ran on a dangling pointer.

Fix: the project builds its own shim (rtl/cosim/verilator_shim.cpp), which keeps the context alive and passes sim_args to Verilator. The make rule checks that vlnggen compiled that shim.
