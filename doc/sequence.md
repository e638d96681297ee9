# Lock sequence

The sequencer in ilcm_ctrl takes the IP from reset to a locked output clock with no register write. The mode register resets to 3 (sequence), because an IP is expected to start on its own once rst_n is released. The sequencer then drives the codes, the trim and all four enables, and the control register's enable bits are ignored. Every state element runs on the falling edge of clk_ctrl, so one cycle below is one reference cycle of 20 ns. The state code can be read in the status register, and the register map lists the codes.

If you need another ratio than 16, write it within the BIAS time. A ratio write after BIAS and RING restarts the sequence at a full band search, and it also clears the errors and the crossing flag.

## Normal sequence

| State | Enables | What happens | Exit |
| --- | --- | --- | --- |
| BIAS | bias_en | the bias and vbp settle | after 4 x bias_time cycles (300 cycles, 6 us, at reset) |
| RING | bias_en, ring_en | the ring starts at coarse 32 and fine 64 | after 8 cycles |
| SEARCH | bias_en, ring_en | successive approximation of the coarse code at fine 64 | after the last trial, to ACQUIRE |
| ACQUIRE | bias_en, ring_en | the PI loop acquires the phase, then the zero-detuning code is stored | after the stored mean, to INJECT |
| INJECT | bias_en, ring_en, inj_en | the bang-bang integrator takes the fine code | after 16 cycles, to CAL |
| CAL | bias_en, ring_en, inj_en | the sampler trim is stepped to the held ring, then to the null with one pulse in three left out | after four bb sign changes in each step, to TRACK |
| TRACK | bias_en, ring_en, inj_en | tracking while the lock rule is qualified | after a 32-cycle block that meets the lock rule, to LOCKED |
| LOCKED | all four, with inj_en low for one reference edge in 256 | tracking with clk_out running, and the trim kept on the injection null | on loss of lock, to SEARCH |

In the Icarus testbench of the sequence, with a behavioural ring of 0.14 MHz per code step at N = 16, LOCKED is reached 750 cycles (15.0 us) after reset, of which BIAS takes 300 cycles. This figure comes from that run of the logic (`python3 -m pytest tests/test_logic.py`), not from a circuit. The lock time section below gives the figures of the model.

### BIAS

The BIAS time is held in the window register (bias_time, in units of four cycles) so that it can follow the settling of vbp with the whole DAC and the regulator as its load (S4). The bias has a fast-charge device on vbp, and the model bench measures the DAC current within one fine step of its final value 5.11 us after bias_en at tt, 5.84 us at slow and 4.42 us at fast (CI run of commit 22e2e48, schematic), inside the reset value of 300 cycles (6 us).

### SEARCH

Each trial sets a coarse code, waits 2 cycles and then measures the ring phase over W cycles (window, 16 at reset). The phase is the count plus the TDC fraction in eighths of a ring cycle, and the trial adds the raw increments of count x 8 + slot modulo 256. A count captured one cycle late adds 8 eighths in one increment and takes them back in the next, so it cancels inside a window. The increments are exact while the ring runs fewer than 32 cycles a reference cycle (1.6 GHz), far above the top of the tuning range.

A late capture on the sample just before the window, or on its last sample, is not taken back, and it would move the trial by a whole count (R13). To avoid this, each increment is also chained to the corrected increment before it, to the nearest whole count, and the counts that the chain takes off (slips) are summed over the window. When the chain starts from a good increment, the slips equal the count error of the raw sum, which is then removed. When the first increment of the window was itself late, the chain slips on nearly every increment, so a slip sum beyond ±W/2 marks the first increment as the wrong one, and the raw sum is corrected by the slips less W instead. The correction is added with the last increment, so the trial takes no longer. It needs a window of at least 3 cycles. A trial whose phase is at most 8 x N x W eighths is kept (the band is not too fast), and the next trial sets the next lower bit. Because the TDC and the count are registered before use and the window is judged one cycle after its last increment, a trial takes W + 4 cycles and the search 6 x 20 = 120 cycles at reset.

When every one of the six trials was too fast, a seventh trial measures band 0. The band chosen is the nearer to 8 x N x W of the last band kept and the last band rejected (R8). When the answer lies between bands 4 and 5, for example, the last band kept is 4 and the last rejected 5, so both candidates are measured. A tie goes to the band kept.

### ACQUIRE

The phase detector restarts and aligns its reference to the phase target, and the PI filter drives the fine code as in the acquire bench mode. The loop does not hop bands in ACQUIRE, so the fine code can reach its rails. The state ends in three ways:

- Once the phase error has stayed within ±settle_threshold eighths (1 at reset) for 32 cycles, the sequencer adds 66 x coarse + fine over the next 128 cycles and stores the mean as the zero-detuning code (S3). A sample outside the threshold starts the 32 cycles again. The stored code can be read back at address 0xF, and the state goes on to INJECT.
- If the fine code sits on rail 0 or 127 for 16 cycles, the coarse code moves one band that way, the fine code returns to 64 and the acquisition starts again (R8). At band 0 with the fine code at 0 and at band 63 with the fine code at 127 there is no band to move to, and the 16 cycles count only toward the range error below.
- After 500 cycles (10 us) in ACQUIRE without a stored code, the sequencer returns to a full SEARCH.

Range error is set only when band 0 is in use with the fine code at 0, or band 63 with the fine code at 127, for 16 cycles and the phase error has grown over those cycles (R9). The sequencer then goes to FAIL.

### INJECT

inj_en rises and the bang-bang integrator of the track bench mode takes over the fine code. The first two bb samples are ignored, because they still carry the acquisition phase error (R4). The step is kbb_acquire until the second sign change of bb and kbb_track after it. The band hop of tracking is active from here on.

After 16 cycles the state goes on to CAL. Set the target register to the slot of the right crossing (the loop bench prints the TDC state in lock), so that the ring starts near it.

Shorting stage 1 makes the ring lock on either crossing of stage 1, four TDC steps apart, and bb has the opposite sign on the wrong one (S1). The TDC slot after INJECT cannot tell the two apart. On either crossing p1 equals n1 at the reference edge, and the slot only shows which of the two crossings nearest the acquired phase the ring took. Acquisition leaves the ring at the target slot, and injection then moves it to the nearer crossing, which is always within two steps. Whether that crossing is the right one depends on where the injection null lies, which the logic does not know. The wrong crossing is therefore detected by bb, through CAL, as described below.

If the slot after INJECT lies three or more steps from the phase target, the ring has changed crossing during INJECT. This is also taken as a sign of the wrong crossing and handled as a first CAL failure is below, without running CAL.

### CAL

CAL holds the fine code at the stored zero-detuning code, converted back to the band in use, with injection on, and runs in two steps.

In the first step the trim is brought to where the held ring sits. The trim starts at manual_trim (32 at reset). After two ignored samples, it steps by one each cycle, up while bb reads slow (down if trim_invert is set), and it saturates at 0 and 63. At every sign change of bb the trim at which that sample was taken is kept. One cycle after the fourth change the trim is set to the rounded mean of those four (the first trim).

The held ring sits on the null only if the stored code gives exactly zero drift with injection on. It never does exactly: the stored code is a whole code, a code is 4.5 to 7 ps of drift a cycle, and the injected ring can run off the free-running one. A ring that drifts d a cycle between pulses sits d/β from the null, where each pulse takes back d, so the first trim lies d/β off the null. The second step, the null search, measures that offset. One pulse in three is left out (inj_en low for one reference edge), and the sample at the next edge then carries one more cycle of uncorrected drift, so it sits at twice the held offset (for β = 1). The trim is stepped on those samples alone, by the same rule, and the rounded mean of the trims at four sign changes is the second trim. The null lies as far beyond the first trim as the second lies from it, so CAL ends with the trim at twice the first trim less the second, clamped to 0 to 63, and one cycle later the state goes on to TRACK. Taking β as 1 leaves at most (1/β - 1) of the held offset, about a sixth of it at β = 0.85. The search needs as much room beyond the first trim as the null lies on the other side of it. If its trim sits at 0 or 63 for 8 cycles, the null lies at least as far from the first trim as that end, so CAL ends at twice the first trim less the end. If it finds no fourth change within 60 cycles, CAL ends with the first trim, which is still a working calibration. Either way the state goes on to TRACK.

The null search takes three cycles a step and walks as many steps as the held offset in trim steps, so it adds about 15 to 40 cycles to CAL. The calibration_off_zero_drift case of the logic bench speeds the model's ring up by 0.1% just before CAL, so that the stored code is several codes off: the first trim is 23, the null search walks to 14, and CAL ends at 29, three steps from the model's null at 32, after 58 cycles with 13 pulses left out. That is more than the case's 1.5 steps, and the case stands in `signoff/pending`, because CAL's residual depends on where zero drift falls between two fine codes (`doc/notes/band-hop-step.md`). The calibration_search_at_trim_end case puts the model's null at trim 10 with the same 0.1%: the first trim is 2, the search runs into code 0, and CAL ends at 4 (model and logic, `python3 -m benches.logic --case calibration`).

CAL fails when 64 cycles pass without the fourth sign change, or when the trim has sat at 0 or 63 for 8 cycles (U3). On the right crossing this means that the null lies outside the trim range. On the wrong crossing bb is inverted, so the trim always runs away from the null to an end, and CAL fails too. A first failure is therefore taken as a sign of the wrong crossing. Injection is turned off, the phase target moves by four TDC steps (status bit crossing_moved) and ACQUIRE runs once more from the present codes. If the first failure was the wrong crossing, the ring is now acquired on the right one and CAL succeeds.

A second sign of the wrong crossing before CAL succeeds, either a CAL failure or a slot three or more steps from the moved target after INJECT, means that both crossings have been tried. The calibration error is then set and the sequencer goes to FAIL, to avoid cycling between the two crossings. This is also what happens when the null lies outside the trim range: the first CAL fails on the right crossing, the second on the wrong one. A lock after one moved target shows crossing_moved with no calibration error. The moved target is kept for later acquisitions until the ratio is written.

CAL finds the trim once, at the temperature of the lock. The sampler's flip moves against the injection null with temperature, by about 4 codes (4.9 ps) from -40 to 125 °C at N = 12 on the drawn ring (injection bench at tt_cold and tt_hot, commit 2f4eacf, extracted), which is more than the specification's 3 ps at a fixed trim (S5). The trim is therefore kept on the null in LOCKED, as described under Trim tracking below.

### TRACK and LOCKED

Tracking goes on with two ignored samples after CAL. The lock detector looks at blocks of 32 cycles and at the combined code 66 x coarse + fine, never at the fine code alone, because a band hop moves the fine code by 66 with no change of frequency (S2). The band step of 66 fine codes is the DAC's coarse unit, 65.9 to 66.2 fine steps at the corners, so a hop moves the DAC current by at most a quarter of a fine step there. A block meets the lock rule when every combined code in it lies within ±span_threshold (2) of the block's mean and bb changes sign at least sign_threshold (2) times in each half of 16 cycles (R3). The lock status bit shows the result of the last block. The first block that meets the rule sets the lock bit, and the next cycle takes TRACK to LOCKED and raises out_en, so LOCKED follows CAL by at least 33 cycles.

In LOCKED a band hop (the integer fine code leaving 16 to 111) moves the coarse code one band and the integrator 66 codes the other way in the same cycle, and out_en stays high (R6). A block that misses the lock rule clears the lock bit but leaves out_en high, because out_en drops only on loss of lock, a ratio write or reset.

### Trim tracking

In LOCKED the trim is kept on the injection null by the measurement of CAL's null search. The pulse at one reference edge in 256 is left out (inj_en low for that edge), the first one 255 cycles after LOCKED is entered. The sample at the next edge carries one more cycle of uncorrected drift, so it lies beyond the trim by the drift that the trim's offset from the null causes, on the side to which CAL would step the trim. The null lies on the other side. Each such sample is counted as a vote toward the null: down when bb reads slow and up when it reads fast (the reverse with trim_invert set). When the count reaches eight either way, the trim moves one step that way and the count is cleared. The trim saturates at 0 and 63. The bang-bang integrator and the lock detector ignore the sample after the left-out pulse, as they ignore the first samples after injection starts. out_en stays high throughout, and band hops and loss of lock work as above and below.

A step of the trim takes at least 8 x 256 cycles (41 us), so the trim can follow far faster than the die temperature moves. Eight votes are needed because the bang-bang dither of the fine code moves each sample by more than the drift of one trim step, and with four the trim wandered up to 2.3 codes from the model's null. The left-out pulse has a cost of its own. The ring runs one cycle uncorrected, so the edge after it lies off by β times the ring's distance from the null at that moment, which the dither sets even with the trim on the null. The note on trim tracking while locked gives the figures of the model over a temperature ramp.

To hold the trim that CAL found, clear trim_track (bit 8 of the control register). No pulse is then left out. Note that a write to the control register sets this bit from wdata[8], so write 0x0103, not 0x0003, to return to the sequence with tracking on.

In the logic bench's trim_follows_null_over_temperature case the model's null moves from trim 36 at -40 °C to 28 at 125 °C over 24000 cycles at N = 16. The trim follows from 36 (CAL) to 28 and stays within 2.1 codes of the null, with LOCKED, out_en and 16 output edges in every cycle. In trim_held_with_tracking_off the trim stays at 36, and the edge deviation over the last 1000 cycles is 22.4 ps against 6.3 ps with tracking (model and logic, `python3 -m benches.logic --case trim_`).

## Lock time

The table gives the cycles that each state took from the end of BIAS to LOCKED with out_en, in the logic bench's lock_from_reset case at each ratio (model at tt with its 0.5 ps noise stimulus, closed around the logic in Icarus, `python3 -m benches.logic --case lock_from_reset`). These figures come from the model and the logic, not from a circuit.

| N | RING | SEARCH | ACQUIRE | INJECT | CAL | TRACK | After BIAS | Lock time with a 6 us BIAS |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 12 | 8 | 120 | 243 | 16 | 25 | 33 | 445 cycles (8.90 us) | 14.92 us |
| 13 | 8 | 120 | 245 | 16 | 34 | 33 | 456 cycles (9.12 us) | 15.14 us |
| 14 | 8 | 120 | 256 | 16 | 22 | 33 | 455 cycles (9.10 us) | 15.12 us |
| 15 | 8 | 120 | 177 | 16 | 31 | 33 | 385 cycles (7.70 us) | 13.72 us |
| 16 | 8 | 120 | 239 | 16 | 28 | 33 | 444 cycles (8.88 us) | 14.90 us |

The specification's lock time of 20 us therefore needs a BIAS time of at most 10.8 us with this logic. CAL takes 22 to 34 cycles here, its null search included, because the model's stored code lies within a code of zero drift. Every state but ACQUIRE runs for a fixed number of cycles set by a rule of the sequence. In ACQUIRE, 160 cycles are the settled 32 and the 128-cycle mean, and the rest (17 to 96 cycles here) is the PI loop pulling the ring from fine code 64 of the chosen band onto the reference. Each search trial takes W + 4 cycles rather than W + 2, because the TDC and the count are registered before use and the window is judged one cycle after its last increment, which keeps the logic paths within a cycle at the slow corner. Ending CAL on the cycle that counts the fourth sign change, and TRACK on the cycle that ends the qualifying block, would each save one cycle, but both put a long path past the cycle at the slow corner, so neither is taken. In an exploratory synthesis (Yosys with abc and the sky130_fd_sc_hd ss_100C_1v60 Liberty, then OpenROAD repair_design with no placement), the earlier TRACK exit left -1.56 ns between registers, and the two together left -0.38 ns from bb to the trim, against +0.97 ns and +1.08 ns without them.

When the first acquisition lands on the wrong crossing, the failed CAL and the second acquisition add about 300 cycles (crossing_wrong case of the logic bench).

## Loss of lock

Loss of lock is detected in TRACK and LOCKED when either holds:

- the phase error has moved by more than loss_threshold (2) eighths between the ends of two successive 16-cycle halves,
- band 0 or 63 is in use with the fine code on a rail for 16 cycles.

Injection and out_en are turned off, and SEARCH runs again over the bands from two below to two above the last band (R6). This local search measures the bands upward and stops at the first band that is too fast, then takes the nearer of the last band kept and that band. ACQUIRE and the states after it then run as in the normal sequence.

## FAIL

FAIL holds the codes, keeps bias_en and ring_en high, and keeps inj_en and out_en low. It is entered on a range error, and with the calibration error when both crossings have been tried. The sequencer waits there until the ratio is written, which clears the errors and starts a full SEARCH.

## Manual and bench modes

Mode 0 holds the written codes, trim and enables, for benches and bring-up. Modes 1 and 2 run the PI loop and the bang-bang integrator on their own, with the control enables, as described in the register map. Writing mode 3 from another mode starts the sequence at BIAS.
