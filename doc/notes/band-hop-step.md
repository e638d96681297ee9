# Band hop moved the ring by 14 fine codes: the logic's band step against the DAC's coarse unit

## Symptom

A band hop in LOCKED left the ring tens of picoseconds a cycle off the reference for some 50 cycles, with out_en high. The whole transistor deck at tt and N = 16 (extracted ring, the logic co-simulated) was run through a hop by `make band-hop`: the reference's period shortens slowly, as a warming die slows the ring, so that the zero-drift code climbs through the hop threshold in band 41.

| Run | Hop | Edge deviation, ten cycles before the hop | Worst ten cycles after it | Largest drift between pulses after it |
| --- | --- | --- | --- | --- |
| band step 80 (tree of 4878239, logic of 0476304) | cycle 27, coarse 41 fine 111 to coarse 42 fine 32 | 6.85 ps | 43.77 ps (cycles 27 to 36) | 40.16 ps a cycle |
| band step 66 (commit 96b22ba) | cycle 27, coarse 41 fine 111 to coarse 42 fine 46 | 6.77 ps | 10.02 ps (cycles 46 to 55) | 7.43 ps a cycle |

With the band step of 80, the integrator was still about 11 codes short of the new zero-drift code 48 cycles after the hop. With 66 the code after the hop dithers between 45 and 47 at once, and the worst window after it comes 19 cycles later, as the reference keeps moving. Each run took 15.4 and 18.4 CPU minutes. In the logic bench's model (band_hops_over_temperature at N = 12 and 16) the largest edge deviation over ten cycles in the 50 after a hop was 82.73 ps, and trim_follows_null_over_temperature slipped a cycle after a hop.

The study bench failed twice before these runs. A first chirp that moved the zero-drift code from 110.5 to 111.5 on the free-running line never hopped, because the injected whole deck holds its zero drift about 1.5 codes below that line, so the climb now runs to 115.5. Its first reading of the edge deviation took one output period for the whole run, so the chirp alone added 27 to 32 ps to a window (75.39 ps after the hop against 43.77). Each window is now read on a grid that follows the reference's own period, and the drift in each cycle against that cycle's period.

## Cause

When the integer fine code leaves 16 to 111, the logic moves the coarse code one band and the integrator the other way by its band step, which was 80 fine codes (the plan's coarse unit, design review R2). The DAC's coarse unit is three coarse devices (W = 3 µm, L = 8 µm), and since the fine unit became a stack of four 1 by 20 µm devices (`doc/notes/dac-fine-step-range-slow.md`) it is 65.9 to 66.2 fine steps at the corners. The DAC bench now prints it as coarse_unit_lsb, from the currents at every band boundary. Each hop therefore left the DAC current 13.8 to 14.1 fine steps off, and the bang-bang integrator took that back at a quarter code a cycle.

The benches had not shown it. The logic bench's band hop case checked only that the state stayed LOCKED, that hops happened and that the trim stayed near the null, and its model held a coarse unit of 78 from an earlier DAC. The loop bench starts mid-band and never hops.

## Fix

The logic's band step is now 66 (localparam BAND_STEP in rtl/ilcm_ctrl.sv). The combined code 66 × coarse + fine of the lock detector, the stored zero-detuning code and CAL's return to a band follow it, and so do the co-simulation wrapper's CAL start and the benches' band step, which ilcm/codes.py reads from the logic. A hop now moves the DAC current by at most 0.2255, 0.2289 and 0.2440 fine steps at tt, slow and fast (DAC bench, row band_hop_step, at most half a step), and the logic bench's hop row reads 9.69 ps at N = 12 and 8.3 ps at N = 16 (`signoff sim signoff/ilcm.toml logic` on commit 96b22ba).

## What stays open

The coarse and fine unit devices differ in width, length and stacking, so their current ratio follows the bias level. At the crossings the coarse unit spreads from 64.3 to 72.3 fine steps, and a hop moves the DAC current by up to 6.33 fine steps (DAC bench at the crossings, `doc/crossings.md`).

With fixed-seed mismatch the worst boundary of each of the ten DAC samples moves the current by 1.04 to 3.99 fine steps at tt, because each boundary switches its own coarse devices. In the logic bench's model a coarse unit 4 fine steps off the band step gives 26.3 ps of edge deviation after a hop at N = 12 and 16.8 ps at N = 16, and one 1 step off gives 13.5 and 9.8 ps. A hop that the logic measures, or coarse and fine units made of one device, is not built (band_hop_mismatch and crossing_band_hop in `signoff/pending`).

## The logic bench's model

The model of the logic bench (`tests/cases/model_tt.json`, `model_slow.json`) now holds the tuning bench's present figures at tt and slow (extracted ring) and the DAC's coarse unit, which the hop row needs. With it, calibration_from_late_sampler and calibration_off_zero_drift end CAL two and three trim steps off the model's null (+5.0 and -7.5 ps) against the cases' 1.5 steps, with the old band step and with the new. The cases place the ring at one point between two fine codes. A scan of nine placements 40 ppm apart (the model scaled, calibration_from_late_sampler's +20 ps offset) ends CAL at +5.0 ps at two of nine with the previous model and four of nine with this one, so CAL's residual follows where zero drift falls between codes. In the first step the trim dithers between two codes about a flip that lies on a whole code, so their mean lies half a step off, and the null search doubles it. Keeping the trims' sums unrounded until the null is extrapolated left one of nine placements at +5.0 ps and calibration_off_zero_drift at -7.5 ps, and was not kept. Both cases stand in `signoff/pending` under logic_bench.
