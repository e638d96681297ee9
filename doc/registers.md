# Control logic registers

The control logic (ilcm_ctrl) runs every state element on the falling edge of clk_ctrl, 10 ns after the reference edge. You reach its registers through a synchronous port in the same clock domain: drive addr, wdata and we before a falling edge, and the write is taken at that edge. rdata is combinational from addr. An active-low rst_n clears the registers to the reset values below at once.

## Modes

The mode field resets to 3, so the sequencer starts as soon as you release rst_n and takes the IP from reset to a locked clock with no register write. The control register then reads 0x0103, with trim_track set. Write the ratio within the BIAS time (300 reference cycles at the reset value). A later write restarts the band search. The states, their exits and their timing are described in the lock sequence document.

| Mode | Name | Use |
| --- | --- | --- |
| 0 | manual | codes, trim and enables come from the manual registers and the control bits |
| 1 | acquire | bench mode: the PI loop runs on the manual starting codes with the control enables |
| 2 | track | bench mode: with inj_en set, the bang-bang integrator runs with the control enables |
| 3 | sequence | the sequencer drives the codes, the trim and every enable (reset value) |

In manual mode the loop state follows the manual codes, so a change to acquire or track mode starts from them. Writing mode 3 from another mode starts the sequence at BIAS. A write to the control register sets trim_track from bit 8 too, so write 0x0103 to start the sequence with the trim tracking of LOCKED on.

In acquire mode the phase detector compares the ring phase with a reference accumulator that advances by 8N eighths of a ring cycle each reference cycle. The first sample aligns the reference to the target slot. A PI filter (KP, KI) on the phase error drives the fine code. The TDC and the count are registered before the phase detector, and the filter products are registered too, so the fine code moves 2.5 cycles after the reference edge that it answers. The defaults give a closed-loop bandwidth of about 1 MHz at damping 1 for N = 16 and a ring gain of 0.035% per fine step.

In track mode with inj_en set, the proportional path stops and the integrator adds kbb_acquire, then kbb_track after the second sign change of bb, on every bb sample. bb high means the ring is slow and raises the fine code, unless bb_invert is set. The first two samples after injection is enabled are ignored. The integrator keeps six fractional bits, and the fine code is its integer part.

In both bench modes, a fine code outside 16 to 111 moves the coarse code one band and the integrator 66 codes back in the same cycle. The band step of 66 fine codes is the DAC's coarse unit, so a hop leaves the DAC current within a quarter of a fine step of where it was. At coarse 0 or 63 the fine code is clamped to 0 to 127 instead, and the range error bit is set until you return to manual mode. The sequencer uses the stricter range error rule of the lock sequence document (ACQUIRE).

## Register map

| Address | Field | Bits | Reset | Meaning |
| --- | --- | --- | --- | --- |
| 0x0 | mode | 1:0 | 3 | 0 manual, 1 acquire, 2 track, 3 sequence |
| 0x0 | bias_en | 2 | 0 | bias enable output in modes 0 to 2 |
| 0x0 | ring_en | 3 | 0 | ring enable output in modes 0 to 2 |
| 0x0 | inj_en | 4 | 0 | injection enable output in modes 0 to 2, and bb tracking in track mode |
| 0x0 | out_en | 5 | 0 | output buffer enable in modes 0 to 2 |
| 0x0 | bb_invert | 6 | 0 | invert the bb sign, for the other injection crossing |
| 0x0 | trim_invert | 7 | 0 | step the trim down, not up, while bb reads slow in CAL, and reverse the votes of trim tracking |
| 0x0 | trim_track | 8 | 1 | keep the trim on the injection null in LOCKED, leaving out one pulse in 256; clear it to hold CAL's trim |
| 0x1 | ratio | 4:0 | 16 | multiplication ratio N, 12 to 16; a write in mode 3 restarts the sequence at SEARCH; a write of any other value is ignored and sets ratio_error |
| 0x2 | kp | 9:0 | 151 | proportional gain, 1/64 fine step per eighth of phase error |
| 0x3 | ki | 7:0 | 4 | integral gain, 1/64 fine step per eighth of phase error |
| 0x4 | kbb_acquire | 7:0 | 64 | tracking step until the second sign change of bb, 1/64 fine step |
| 0x4 | kbb_track | 15:8 | 16 | tracking step after it, 1/64 fine step |
| 0x5 | window | 7:0 | 16 | count window W of each search trial, reference cycles (3 or more, so that a late count capture at a window end is removed) |
| 0x5 | bias_time | 15:8 | 75 | BIAS time in units of 4 reference cycles (75 is 6 us) |
| 0x6 | settle_threshold | 3:0 | 1 | ACQUIRE settles when the phase error stays within this many eighths |
| 0x6 | span_threshold | 7:4 | 2 | lock holds while 66 x coarse + fine stays within this of its mean |
| 0x6 | loss_threshold | 11:8 | 2 | loss of lock when the phase drifts by more eighths than this in 16 cycles |
| 0x6 | sign_threshold | 15:12 | 2 | bb sign changes needed in each 16 cycles for lock |
| 0x7 | manual_coarse | 5:0 | 32 | coarse code in manual mode and starting code of the bench modes |
| 0x8 | manual_fine | 6:0 | 64 | fine code in manual mode and starting code of the bench modes |
| 0x9 | manual_trim | 5:0 | 32 | trim in modes 0 to 2, and the trim at which CAL starts |
| 0x9 | trim | 13:8 | 32 | trk_trim in use (read only) |
| 0xA | target | 2:0 | 0 | TDC slot of the right injection crossing, to which acquisition aligns the ring |
| 0xB | coarse | 5:0 | 32 | coarse code in use (read only) |
| 0xB | fine | 14:8 | 64 | fine code in use (read only) |
| 0xC | state | 3:0 | 0 | state code, see below (read only) |
| 0xC | tdc | 7:4 | 0 | TDC bits at the input (read only) |
| 0xC | lock | 8 | 0 | the last 32 cycles met the lock rule (read only) |
| 0xC | range_error | 9 | 0 | the ring cannot reach N x 50 MHz in band 0 or 63 (read only) |
| 0xC | calibration_error | 10 | 0 | CAL found no trim on either injection crossing, and the sequencer is in FAIL (read only) |
| 0xC | crossing_moved | 11 | 0 | acquisition aligns to target + 4, after a first CAL failure or a change of crossing during INJECT (read only) |
| 0xC | ratio_error | 12 | 0 | the last write to the ratio was outside 12 to 16 and was ignored, so the running clock and its lock were kept; a valid write clears it (read only) |
| 0xD | phase_error | 15:0 | 0 | signed phase error in eighths of a ring cycle (read only) |
| 0xE | integrator | 15:0 | 4096 | fine integrator, 1/64 fine step (read only) |
| 0xF | zero_code | 12:0 | 0 | zero-detuning code 66 x coarse + fine stored by ACQUIRE (read only) |

Bits that are not listed read 0 and ignore writes. The errors and crossing_moved are cleared by reset, by a ratio write in mode 3 and by leaving mode 3.

## States

| Code | State | Outputs |
| --- | --- | --- |
| 0 | MANUAL | mode 0, and mode 3 until the first falling edge after reset |
| 1 | BIAS | bias_en |
| 2 | RING | bias_en, ring_en, codes 32 and 64 |
| 3 | SEARCH | bias_en, ring_en, trial coarse codes at fine 64 |
| 4 | ACQUIRE | bias_en, ring_en, PI loop (also mode 1) |
| 5 | INJECT | inj_en added, bb integrating (also mode 2 while bb samples are ignored or inj_en is low) |
| 6 | CAL | inj_en, fine held at the zero-detuning code, trim stepping |
| 7 | TRACK | inj_en, bb integrating while the lock rule qualifies (also mode 2) |
| 8 | LOCKED | inj_en, out_en, bb integrating, one pulse in 256 left out while trim_track is set |
| 9 | FAIL | bias_en, ring_en, codes held, waiting for a ratio write |

## TDC and counter inputs

tdc[k-1] is high when stage k's n node is above its p node. The logic forms the Johnson code (u1, u2, u3, u4) = (~tdc[0], tdc[1], ~tdc[2], tdc[3]) and decodes the slot as popcount(u) - 1 when u1 is high, else 7 - popcount(u). The ring phase is count x 8 + slot, unwrapped modulo 256. Because the counter can be captured one ring cycle late when the reference edge falls near its retiming edge, the loop takes the count, as captured or one either side, whose phase is nearest the prediction (last phase plus last increment). The band search instead adds the raw increments modulo 256, so that a late capture inside a window cancels, and removes a late capture at either end of the window by chaining each increment to the one before it, as the lock sequence document describes (SEARCH).
