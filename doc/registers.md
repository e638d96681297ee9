# Control logic registers

The control logic (ilcm_ctrl) runs every state element on the falling edge of clk_ctrl, 10 ns after the reference edge. You reach its registers through a synchronous port in the same clock domain: drive addr, wdata and we before a falling edge, and the write is taken at that edge. rdata is combinational from addr. An active-low rst_n clears the registers to the reset values below at once.

## Operation

In manual mode the codes and the trim come straight from the manual registers, and the loop state follows them, so a change to acquire or track mode starts from the manual codes.

In acquire mode the phase detector compares the ring phase with a reference accumulator that advances by 8N eighths of a ring cycle each reference cycle. The first sample aligns the reference to the target slot. A PI filter (KP, KI) on the phase error drives the fine code. The defaults give a closed-loop bandwidth of about 1 MHz at damping 1 for N = 16 and a ring gain of 0.035% per fine step.

In track mode with inj_en set, the proportional path stops and the integrator adds KBB acquire, then KBB track after the second sign change of bb, on every bb sample. bb high means the ring is slow and raises the fine code, unless the bb invert bit is set. The first two samples after injection is enabled are ignored. The integrator keeps six fractional bits, and the fine code is its integer part.

In both loop modes, a fine code outside 16 to 111 moves the coarse code one band and the integrator 80 codes back in the same cycle. At coarse 0 or 63 the fine code is clamped to 0 to 127 instead, and the range error bit is set until you return to manual mode.

## Register map

| Address | Field | Bits | Reset | Meaning |
| --- | --- | --- | --- | --- |
| 0x0 | mode | 1:0 | 0 | 0 manual, 1 acquire, 2 track, 3 reserved for the sequencer (behaves as manual) |
| 0x0 | bias_en | 2 | 0 | bias enable output |
| 0x0 | ring_en | 3 | 0 | ring enable output |
| 0x0 | inj_en | 4 | 0 | injection enable output, and bb tracking in track mode |
| 0x0 | out_en | 5 | 0 | output buffer enable |
| 0x0 | bb_invert | 6 | 0 | invert the bb sign, for the other injection crossing |
| 0x1 | ratio | 4:0 | 16 | multiplication ratio N, 12 to 16 |
| 0x2 | kp | 9:0 | 151 | proportional gain, 1/64 fine step per eighth of phase error |
| 0x3 | ki | 7:0 | 4 | integral gain, 1/64 fine step per eighth of phase error |
| 0x4 | kbb_acquire | 7:0 | 64 | tracking step until the second sign change of bb, 1/64 fine step |
| 0x4 | kbb_track | 15:8 | 16 | tracking step after it, 1/64 fine step |
| 0x5 | window | 7:0 | 16 | count window W of the band search (stored only) |
| 0x6 | lock_threshold | 7:0 | 2 | lock threshold in eighths (stored only) |
| 0x6 | loss_threshold | 15:8 | 6 | loss-of-lock threshold in eighths (stored only) |
| 0x7 | manual_coarse | 5:0 | 32 | coarse code in manual mode |
| 0x8 | manual_fine | 6:0 | 64 | fine code in manual mode |
| 0x9 | trim | 3:0 | 8 | tracking sampler trim (trk_trim) |
| 0xA | target | 2:0 | 0 | ring phase slot, in eighths, that acquisition aligns to the reference |
| 0xB | coarse | 5:0 | 32 | coarse code (read only) |
| 0xB | fine | 14:8 | 64 | fine code (read only) |
| 0xC | trim | 3:0 | 8 | trim code (read only) |
| 0xC | tdc | 7:4 | 0 | TDC bits as last sampled (read only) |
| 0xC | state | 11:8 | 0 | sequencer state, see below (read only) |
| 0xC | lock | 12 | 0 | lock flag, always 0 until the lock detector exists (read only) |
| 0xC | range_error | 13 | 0 | the fine code hit its limit at the last coarse band (read only) |
| 0xD | phase_error | 15:0 | 0 | signed phase error in eighths of a ring cycle (read only) |
| 0xE | integrator | 15:0 | 4096 | fine integrator, 1/64 fine step (read only) |
| 0xF | | 15:0 | 0 | reserved, reads 0 |

Bits that are not listed read 0 and ignore writes.

## States

| Code | State | Reached now |
| --- | --- | --- |
| 0 | MANUAL | manual mode |
| 1 | BIAS | reserved |
| 2 | RING | reserved |
| 3 | SEARCH | reserved |
| 4 | ACQUIRE | acquire mode |
| 5 | INJECT | track mode while bb samples are ignored, or with inj_en low |
| 6 | CAL | reserved |
| 7 | TRACK | track mode, bb integrating |
| 8 | LOCKED | reserved |
| 9 | FAIL | reserved |

## TDC and counter inputs

tdc[k-1] is high when stage k's n node is above its p node. The logic forms the Johnson code (u1, u2, u3, u4) = (~tdc[0], tdc[1], ~tdc[2], tdc[3]) and decodes the slot as popcount(u) - 1 when u1 is high, else 7 - popcount(u). The ring phase is count x 8 + slot, unwrapped modulo 256. Because the counter can be captured one ring cycle late when the reference edge falls near its retiming edge, the logic takes the count, as captured or one either side, whose phase is nearest the prediction (last phase plus last increment).
