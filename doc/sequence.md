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
| INJECT | bias_en, ring_en, inj_en | the bang-bang integrator takes the fine code | after 16 cycles, to CAL on the right crossing |
| CAL | bias_en, ring_en, inj_en | the sampler trim is stepped to the null | after four bb sign changes, to TRACK |
| TRACK | bias_en, ring_en, inj_en | tracking while the lock rule is qualified | after a 32-cycle block that meets the lock rule, to LOCKED |
| LOCKED | all four | tracking with clk_out running | on loss of lock, to SEARCH |

In the Icarus testbench of the sequence, with a behavioural ring of 0.14 MHz per code step at N = 16, LOCKED is reached 736 cycles (14.7 us) after reset, of which BIAS takes 300 cycles. This figure comes from that run of the logic (`python3 -m pytest tests/test_logic.py`), not from a circuit.

### BIAS

The BIAS time is held in the window register (bias_time, in units of four cycles) so that it can follow the vbp settling time measured on the bias bench with the whole DAC as its load (S4). Until that figure exists, the reset value is 300 cycles (6 us), which covers the 4.4 to 5.8 us that vbp took to settle within 1 mV in the exploratory runs of the first bias. A fast-charge path on vbp would be needed to bring it below about 1 us.

### SEARCH

Each trial sets a coarse code, waits 2 cycles and then measures the ring phase over W cycles (window, 16 at reset). The phase is the count plus the TDC fraction in eighths of a ring cycle, and the trial adds the raw increments of count x 8 + slot modulo 256. A count captured one cycle late adds 8 eighths in one increment and takes them back in the next, so it cancels inside a window. The increments are exact while the ring runs fewer than 32 cycles a reference cycle (1.6 GHz), far above the top of the tuning range. A trial whose phase is at most 8 x N x W eighths is kept (the band is not too fast), and the next trial sets the next lower bit. Because the TDC and the count are registered before use and the window is judged one cycle after its last increment, a trial takes W + 4 cycles and the search 6 x 20 = 120 cycles at reset.

When every one of the six trials was too fast, a seventh trial measures band 0. The band chosen is the nearer to 8 x N x W of the last band kept and the last band rejected (R8). When the answer lies between bands 4 and 5, for example, the last band kept is 4 and the last rejected 5, so both candidates are measured. A tie goes to the band kept.

### ACQUIRE

The phase detector restarts and aligns its reference to the phase target, and the PI filter drives the fine code as in the acquire bench mode. The loop does not hop bands in ACQUIRE, so the fine code can reach its rails. The state ends in three ways:

- Once the phase error has stayed within ±settle_threshold eighths (1 at reset) for 32 cycles, the sequencer adds 80 x coarse + fine over the next 128 cycles and stores the mean as the zero-detuning code (S3). A sample outside the threshold starts the 32 cycles again. The stored code can be read back at address 0xF, and the state goes on to INJECT.
- If the fine code sits on rail 0 or 127 for 16 cycles, the coarse code moves one band that way, the fine code returns to 64 and the acquisition starts again (R8). At band 0 with the fine code at 0 and at band 63 with the fine code at 127 there is no band to move to, and the 16 cycles count only toward the range error below.
- After 500 cycles (10 us) in ACQUIRE without a stored code, the sequencer returns to a full SEARCH.

Range error is set only when band 0 is in use with the fine code at 0, or band 63 with the fine code at 127, for 16 cycles and the phase error has grown over those cycles (R9). The sequencer then goes to FAIL.

### INJECT

inj_en rises and the bang-bang integrator of the track bench mode takes over the fine code. The first two bb samples are ignored, because they still carry the acquisition phase error (R4). The step is kbb_acquire until the second sign change of bb and kbb_track after it. The band hop of tracking is active from here on.

After 16 cycles the TDC slot shows which crossing of stage 1 the ring took, because shorting stage 1 makes the ring lock on either crossing, four TDC steps apart, and bb has the opposite sign on the wrong one (S1). Set the target register to the slot of the right crossing (the loop bench prints the TDC state in lock). A slot within two steps of the target is the right crossing, and the state goes on to CAL. On the wrong crossing, injection is turned off, the acquisition target moves by four TDC steps (status bit crossing_moved) and ACQUIRE runs again. A second wrong crossing in a row sets the calibration error and goes to FAIL, to avoid cycling between the two crossings.

### CAL

CAL holds the fine code at the stored zero-detuning code, converted back to the band in use, with injection on. At zero detuning the injection settles the ring at the null whatever the trim, so bb reads the sign of the sampler's own offset. The trim starts at manual_trim (32 at reset). After two ignored samples, it steps by one each cycle, up while bb reads slow (down if trim_invert is set), and it saturates at 0 and 63. At every sign change of bb the trim at which that sample was taken is kept. One cycle after the fourth change the trim is set to the rounded mean of those four, and one cycle later the state goes on to TRACK.

CAL fails when 64 cycles pass without the fourth sign change, or when the trim has sat at 0 or 63 for 8 cycles, which means that the null lies outside the trim range (U3). The first failure sets the calibration error and acquires once more from the present codes. A second failure goes to FAIL. The calibration error stays set until the ratio is written, so a lock after one failed CAL still shows it.

The trim is found once. The change of the sampler offset over temperature at a fixed trim must fit the edge-deviation budget, so the loop runs keep the trim found at -40 °C when running at 125 °C, and the reverse (S5).

### TRACK and LOCKED

Tracking goes on with two ignored samples after CAL. The lock detector looks at blocks of 32 cycles and at the combined code 80 x coarse + fine, never at the fine code alone, because a band hop moves the fine code by 80 with no change of frequency (S2). A block meets the lock rule when every combined code in it lies within ±span_threshold (2) of the block's mean and bb changes sign at least sign_threshold (2) times in each half of 16 cycles (R3). The lock status bit shows the result of the last block. The first block that meets the rule sets the lock bit, and the next cycle takes TRACK to LOCKED and raises out_en, so LOCKED follows CAL by at least 33 cycles.

In LOCKED a band hop (the integer fine code leaving 16 to 111) moves the coarse code one band and the integrator 80 codes the other way in the same cycle, and out_en stays high (R6). A block that misses the lock rule clears the lock bit but leaves out_en high, because out_en drops only on loss of lock, a ratio write or reset.

## Loss of lock

Loss of lock is detected in TRACK and LOCKED when either holds:

- the phase error has moved by more than loss_threshold (2) eighths between the ends of two successive 16-cycle halves,
- band 0 or 63 is in use with the fine code on a rail for 16 cycles.

Injection and out_en are turned off, and SEARCH runs again over the bands from two below to two above the last band (R6). This local search measures the bands upward and stops at the first band that is too fast, then takes the nearer of the last band kept and that band. ACQUIRE and the states after it then run as in the normal sequence.

## FAIL

FAIL holds the codes, keeps bias_en and ring_en high, and keeps inj_en and out_en low. It is entered on a range error, on a second CAL failure and on a second wrong crossing. The sequencer waits there until the ratio is written, which clears the errors and starts a full SEARCH.

## Manual and bench modes

Mode 0 holds the written codes, trim and enables, for benches and bring-up. Modes 1 and 2 run the PI loop and the bang-bang integrator on their own, with the control enables, as described in the register map. Writing mode 3 from another mode starts the sequence at BIAS.
