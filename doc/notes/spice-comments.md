# Parse errors from comments and plusargs

Two deck lines that looked harmless stopped ngspice.

Cause: ngspice reads `*` as a comment only at the start of a line, so a size comment after a device was taken as netlist text. In a .model line it reads `=f` or any word after an equals sign as a parameter, which broke a sim_args entry such as `+ilcm_enables=f`.

Fix: comments beside devices start with `$`, and every plusarg carries a plain decimal value.
