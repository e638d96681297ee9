# Logic co-simulation

ilcm_cosim wraps ilcm_ctrl for the d_cosim code model of ngspice, so that a transistor or behavioural deck runs the real logic compiled by Verilator. It has one input vector and one output vector, most significant bit first, which is also the order of the nodes in the bracketed lists of the d_cosim instance.

| Vector | Bits, most significant first |
| --- | --- |
| in_vec[11:0] | clk_ctrl, rst_n, tdc[3:0], count[4:0], bb |
| out_vec[22:0] | coarse[5:0], fine[6:0], trk_trim[5:0], bias_en, ring_en, inj_en, out_en |

## Building

Run `make cosim` from the top of the repository. It builds build/cosim/ilcm_cosim.so with `ngspice vlnggen`, in about 15 s. The build places its own .spiceinit in build/cosim so that vlnggen compiles verilator_shim.cpp from this folder instead of the shim that ships with ngspice. The stock shim frees its Verilator context at the end of setup and never hands sim_args to Verilator, so any `$value$plusargs` stops on a fatal error that deadlocks inside Verilator: ngspice then hangs right after the initial transient solution. The library is named after the first .v file on the command line, which is why the wrapper is a .v file.

ngspice only prints "failed to load" for a missing library and runs on with the outputs stuck low, so a bench must check that the library exists and scan its log.

## Deck conventions

Use the helper in benches/behavioural/cosim.py, which writes the lines below for you (`logic_lines(preset, vdd, nodes)`), or follow them by hand.

```
alogic_in [clk_ctrl rst_n tdc3 tdc2 tdc1 tdc0 count4 count3 count2 count1 count0 bb] [...] logic_in
alogic [...] [...] logic
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic d_cosim(simulation="/abs/path/build/cosim/ilcm_cosim.so" delay=300p sim_args=["+ilcm_preset" "+ilcm_fine=72" ...])
.model logic_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)
.model logic_inverted dac_bridge(out_low=1.8 out_high=0 out_undef=0.9 t_rise=100p t_fall=100p)
```

- Every XSPICE delay is set explicitly, because bridges and gates default to 1 ns. The d_cosim delay of 300 ps stands for the clock-to-output delay of the logic.
- The adc_bridge thresholds sit at half the supply. It sees an input crossing only at the next time step, so the maximum step of the transient bounds the timing error on clk_ctrl.
- The library is built without `--timing`, so the logic advances only on input changes.
- d_cosim holds every output low through the operating point and calls the model for the first time after the first time step. To start the deck with preset codes, the wrapper flips the output bits given by `+ilcm_invert`, and the deck gives those bits an inverting dac_bridge (logic_inverted). The wrapper prints a line starting with `error:` if its outputs at time 0 do not equal `+ilcm_invert`.
- Plain decimal values in sim_args only. ngspice reads `=f` or another word after an equals sign in a .model line as a parameter and stops.

## Plusargs

Without `+ilcm_preset` the logic starts with every register at 0 and waits for rst_n. With it, the wrapper loads the registers and the loop state at time 0 in one of three ways, chosen by `+ilcm_start`:

| Start | Logic at time 0 | Use |
| --- | --- | --- |
| 0 | the reset state in mode 3, so the sequence begins at BIAS on the first falling edge with codes 32 and 64 | the full sequence from reset |
| 1 | CAL with injection on, coarse and fine held as the zero-detuning code and the trim starting at `+ilcm_trim` | finding the trim |
| 2 | the given mode and enables, with the loop state where the manual codes leave it | tracking with injection on, acquisition, manual runs |

Starts 0 and 1 ignore `+ilcm_mode` and `+ilcm_enables`. After CAL the sequencer goes on to TRACK and LOCKED. For the loop bench, you run start 1 to find the trim, then start 2 in track mode with that trim.

| Plusarg | Default | Meaning |
| --- | --- | --- |
| +ilcm_preset | off | load the values below at time 0 |
| +ilcm_start=S | 2 | 0 reset, 1 CAL, 2 mode as given |
| +ilcm_mode=M | 2 | 0 manual, 1 acquire, 2 track, 3 sequence |
| +ilcm_enables=E | 15 | bias_en, ring_en, inj_en, out_en in bits 0 to 3 |
| +ilcm_ratio=N | 16 | ratio register |
| +ilcm_coarse=C | 32 | coarse code and manual coarse register |
| +ilcm_fine=F | 64 | fine code, integrator (F x 64) and manual fine register |
| +ilcm_trim=T | 32 | trim register and trim at time 0 |
| +ilcm_bb_invert=B | 0 | bb invert bit |
| +ilcm_trim_invert=B | 0 | trim direction bit of CAL |
| +ilcm_trim_track=B | 1 | trim tracking bit of LOCKED |
| +ilcm_window=W, +ilcm_bias_time=B | 16, 75 | search window and BIAS time in units of 4 cycles |
| +ilcm_kp=K, +ilcm_ki=K | 151, 4 | PI gains |
| +ilcm_kbb_acquire=K, +ilcm_kbb_track=K | 64, 16 | tracking steps |
| +ilcm_target=S | 0 | phase target slot |
| +ilcm_skip=S | 0 | bb samples still to ignore, in track mode and in CAL; 2 models injection switched on at time 0 |
| +ilcm_sign_changes=S | 0 | bb sign changes already seen; 2 starts with the kbb_track step |
| +ilcm_invert=W | 0 | output bits to flip, as a decimal word in out_vec order |
| +ilcm_trace | off | print one trace line at every falling edge of clk_ctrl |
| +ilcm_write_cycle=K | none | write one register at falling edge K, counted from 1 as in the trace |
| +ilcm_write_address=A, +ilcm_write_value=V | 0 | address and value of that write |
| +ilcm_read_address=A | 12 | register shown as rdata in the trace (hexadecimal) |

## Trace

Each line reports the state after the update at that falling edge, with the bb, slot and count that the edge sampled. lock and calibration_error are the status bits of the same names.

```
ilcm_trace cycle 12 state 7 coarse 32 fine 64 integrator 4096 trim 32 bb 1 slot 0 count 19 phase_error 0 lock 0 calibration_error 0 rdata 0007
```

`read_trace(log)` in benches/behavioural/cosim.py turns these lines into rows.
