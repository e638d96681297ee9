Design review
=============

The plan was given, with the requirements, to reviewers who had no part in it. Each worked concrete cases through it by hand (headroom, range, stability, start-up, the logic's sequences and the CPU time of the longest run) and reported only faults that could be shown with a failing case. The plan was then fixed. A second reading of the plan added cases S1 to S5. A review of the first transistor loop added T1 to T6, a review of the revised plan added U1 to U5, and a review of the corners added V1 to V7, of which V1, V2, V4, V5, V6 and V7 are covered below, V1 and V2 in part, and the others stand in ``signoff/pending``. W1 came from a band hop on transistors. Every fix below is in the architecture, and no requirement was eased.

The last column says whether the test or run that covers a finding exists in the project today. A finding whose test does not exist yet has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 15 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - The top code was budgeted at 900 MHz, but a drawn ring can run at 0.8 of its schematic, which leaves 720 MHz at the slow corner and ratio 16 out of reach. A 3:1 current range with 30% bias spread and a ring gain below 1 cannot span 560 to 900 MHz.
     - serious
     - f(63, 127) of at least 1000 MHz at slow and slow-cold, a range of at least 2.4 at each corner, the coarse unit sized from the measured ring gain, and a segmented coarse DAC if the spread cannot be held.
     - tuning rows range_low and range_high at every corner, the crossing runs, and the same rows on the extracted ring
     - tuning bench: yes. Crossings and extraction: no
   * - R2
     - With the fine unit at 1/2000 of the base current, band 1 at the fast corner steps 0.046% before mismatch and 0.066% with 0.5 LSB of DNL at the fine MSB, over the 0.06% limit.
     - serious
     - Fine step budget of 0.035% with DNL included, fine DNL of at most 0.25 LSB at the MSB transition under mismatch, and a coarse unit of 80 fine units (66 since W1).
     - tuning row fine_step, dac row dac_msb_dnl (fixed-seed mismatch)
     - yes
   * - R3
     - With an injection strength of 0.7 and the code applied a cycle late, the bang-bang limit cycle spans 1.4 steps (12.5 ps) and up to 21.5 ps for some target positions, and a lock rule of four sign changes in 16 cycles never fires on a 10-cycle pattern.
     - serious
     - Injection strength of at least 0.85, a fine step of 0.035%, logic on the falling clock edge (half a cycle of latency), and LOCKED on a code span of 2 over 32 cycles with 2 sign changes in 16.
     - loop row edge_deviation at ratios 12 and 16; a model sweep of the target position within one fine step
     - loop row: yes. Model sweep: no
   * - R4
     - The loop start of the specification (fine code 8 steps off, 100 ps phase error) gives a false bb sign change on the second edge, so the tracking gain drops to a quarter step with 9 steps still to go and the last ten cycles are not locked.
     - serious
     - The first two bb samples after injection turns on are ignored, and the gain shifts after the second sign change.
     - loop rows lock_tt and lock_all; model cases for both signs of code and phase error
     - lock_tt and lock_all: yes. Model cases for both signs: no
   * - R5
     - Loop and step runs on transistors, plus a planted circuit fault on the loop row, exceed the 30-minute aim for CI, and the device count and points per cycle were underestimated.
     - moderate
     - The step response is appended to the loop run, planted circuit faults aim at block benches, and points per cycle and time per point are measured on the first deck.
     - loop CPU time and CI wall time, recorded in the README
     - yes
   * - R6
     - After lock at 27 °C a rise of a few kelvin puts the fine code on a rail, and the search that follows starts at band 32 and drives clk_out near 1 GHz.
     - serious
     - Band hops with injection on, rail loss of lock only at bands 0 and 63, a new search within 2 bands, and clk_out held low outside LOCKED.
     - model case with a temperature ramp; logic band-hop case
     - yes (logic case band_hops_over_temperature)
   * - R7
     - The corners pair resistor spread with temperature so that a beta multiplier's spread cancels, but at the crossings the bias spread reaches 2.5 to 3.6:1, beyond the DAC.
     - serious
     - The bias temperature coefficient is chosen so that the ring frequency at a fixed code stays within 1.35:1 over all corners and crossings.
     - tuning bench at the crossings (make target, recorded); mid-code frequency printed at every corner
     - mid-code frequency: yes. Crossings: no
   * - R8
     - A band search ending on the closer of the last two bands takes bands 6 and 5 when the answer is 4 or 5, the fine code needed is below 0, and ACQUIRE hangs with no exit.
     - serious
     - Compare the last band kept with the last band rejected. ACQUIRE moves one band after 16 cycles on a rail and returns to SEARCH after 10 µs.
     - logic cases for the four endings of the search
     - yes (logic cases search_ends_on_kept_band, search_ends_on_rejected_band, search_ends_on_band_0, search_ends_on_band_63)
   * - R9
     - Range error judged at fine code 64, with band 0 never measured, lets a ring with f(0, 0) of 565 to 600 MHz or f(63, 127) of 800 to 805 MHz meet the tuning rows yet never lock.
     - serious
     - A seventh trial on band 0, and range error only on band 0 or 63 with the fine code at its far rail and the phase error growing.
     - logic cases with targets 0.5% inside and outside each end band
     - yes (logic cases end_band_low_inside, end_band_low_outside, end_band_high_inside, end_band_high_outside)
   * - R10
     - With buffer B on vring and the tracking clock's replica on VDD, the flip point moves 26 to 37 ps between N = 12 and 16 and the edge deviation exceeds 27 ps.
     - serious
     - trk_clk passes through a vring-supplied replica of buffer B, and the flip point is budgeted at the ring node at N = 12 and 16.
     - injection bench row injection_trim_code at both ratios (the trim code at which bb flips); the dnl bench prints the untrimmed tracking clock's lead on the buffered crossing at N = 16; loop row edge_deviation at both ratios
     - loop row and injection bench: yes. Flip offset at both ratios in the dnl bench: no
   * - R11
     - Sampling at the pulse centre is not the instant of zero correction (0.09 to 0.44 of the pulse width away, moving with the injection strength), and the loop magnifies a clock error 1.7 to 3.2 times.
     - serious
     - A 6-bit trk_trim behind vring-supplied copies of ring stages, and a CAL state that trims by bb at the held zero-detuning code.
     - model case with a 20 ps sampler offset calibrated out; injection bench row injection_trim_code; loop row edge_deviation at every corner
     - yes (injection bench, logic cases calibration_from_early_sampler and calibration_from_late_sampler)
   * - R12
     - NMOS-input sense amplifiers decide with their pair at 0.45 to 0.6 V at the fast corner and -40 °C, below an NMOS threshold, so bb goes stale over a dead zone of 20 to 60 ps.
     - serious
     - PMOS-input sense-amplifier flops for the tracking sampler and the TDC.
     - sampler row sampler_resolve (2 mV within 2 ns at 0.4 to 0.6 of the lowest ring supply, fast corner); the cold crossing
     - fast corner: yes. Crossing: no
   * - R13
     - Near the top of the slow-corner range one band is 1.9 counts in a window of 256, and a count error of 2 can end the search one band off so that ACQUIRE rails.
     - moderate
     - Each search window measures the count plus the TDC fraction.
     - logic case at the top band with the slow corner's gain
     - yes (logic cases top_band_slow_gain, top_band_late_capture_8_of_16, top_band_late_capture_11_of_16)
   * - R14
     - Sampling tdc and bb on the edge that also clocks the flops that overwrite them leaves no hold margin, and the latency can differ by a cycle between corners and between co-simulation and transistors.
     - moderate
     - The logic runs on the falling edge of clk_ctrl.
     - flow timing with the analog interface constrained; loop bench
     - loop bench: yes. Flow: no
   * - R15
     - LOCKED needs 32 cycles of history, so in a 40-cycle loop run it cannot be set by cycle 31, and a lock row on the logic's flag would fail a locked loop.
     - moderate
     - locked_cycles counts the last ten cycles with exactly N output cycles and a phase within 1 LSB of its mean, and the flag is judged by the model's lock time.
     - loop rows lock_tt and lock_all
     - lock_tt and lock_all: yes
   * - S1
     - Shorting stage 1 makes its two nodes equal, so injection locks on the rising or the falling crossing, four TDC steps apart, and on the wrong one bb has the opposite sign and tracking drives the fine code away. Only the phase target selects the crossing, and no single target serves N = 12 and 16. The loop bench, which starts 100 ps from the right crossing, cannot show it. A related case was seen on transistors: with the ring 2.3% slow the injection alternated between the two crossings and the ring locked at 15.5 times the reference.
     - serious
     - After injection settles, INJECT checks from the TDC which crossing was taken, and on the wrong one turns injection off, moves the phase target by four steps and acquires again (see the lock sequence rules).
     - logic cases crossing_right and crossing_wrong, on the edge-by-edge model
     - yes (logic cases crossing_right and crossing_wrong)
   * - S2
     - A band hop while LOCKED moves the fine code by 80 with no change of frequency, but the lock rule (fine code within 2 of its mean) then fails, out_en drops and the SoC loses its clock, with no loss-of-lock condition to say what comes next. CAL compares codes across a hop in the same way.
     - serious
     - The lock detector and CAL use the combined code, the band step × coarse + fine, and out_en drops only on loss of lock, a ratio write or reset.
     - logic case band_hops_over_temperature, which requires an unbroken clk_out
     - yes (logic case band_hops_over_temperature)
   * - S3
     - The mean fine code stored at the end of ACQUIRE is taken while the phase still moves by 1 to 2 LSB, so it is 6.5 to 13 ps a reference cycle off zero detuning. CAL then trims the sampler to hold that detuning, and the edge deviation reaches 19.5 to 26 ps before the trim step.
     - serious
     - The zero-detuning code is the mean over 128 cycles after the phase has settled, and the loop deck runs with the trim that CAL returns.
     - logic cases lock_from_reset at every ratio; loop bench with the trim that CAL returns
     - yes (ACQUIRE's mean in every lock_from_reset case; CAL through the logic in the loop bench)
   * - S4
     - vbp carries the gate of the whole DAC. The plan put it at 1.7 nF and the bias start-up at about 14 us, against 0.64 us allowed for BIAS. The schematic has 0.24 nF, and in exploratory runs of the first bias vbp settled within 1 mV in 4.4 to 5.8 us, still far beyond 0.64 us, and the model's lock time would omit it.
     - serious
     - BIAS waits for vbp to settle within one fine step, measured on the bias with the whole DAC as its load, and that time enters the model's lock time. A fast-charge path is added if the lock-time row needs it.
     - model bench (bias_settle_us, and BIAS set to it in lock_time_us)
     - yes (model bench, bias settling)
   * - S5
     - The sampler trim is found once at start-up. A chip that calibrates at -40 °C and warms to 125 °C while locked can see its flip point move by about 8 ps, which adds about 8 ps of detuning a cycle to a 16 ps budget.
     - moderate
     - A limit on the change of the sampler's offset over temperature at a fixed trim, and runs that keep the trim found at -40 °C when running at 125 °C and the reverse.
     - ``make trim-temperature``: loop bench at N = 16 at tt_cold and tt_hot with CAL and with the trim of the other temperature, and the trim step at each (the crossings record, section Sampler trim held over temperature)
     - yes, outside CI; missed: 8.6 ps (CAL) to 12.2 ps (injection bench) of offset change against 3 ps, and 20.27 ps of edge deviation at -40 °C with the trim of 125 °C
   * - T1
     - At N = 16, tt, the fine code climbed a step a cycle through cycles 31 to 40 with no bb sign change, and edges deviated 134 ps (54 ps at N = 12). At fast and N = 12 tracking settled 27 codes above the free-running zero-detuning code with a 67 ps sawtooth, and at fast and N = 16 the ring slipped a cycle. The sampler's flip point lay beyond the top trim code at N = 12 and below the bottom one at N = 16, because the null moves with the ring period and the 4-bit trim spanned only 62 to 99 ps.
     - serious
     - trk_clk and the pulse come from one chain of vring-supplied ring-stage copies started by ref_b, trk_clk two copies ahead of the pulse, then a 6-bit trim. The sampler reads the crossing of stage 1 before the pulse, which carries the whole drift. CAL searches the null by bb at the held zero-detuning code.
     - injection bench row injection_trim_code at N = 12 and 16 at every corner; loop rows edge_deviation and reference_spur; logic cases calibration_from_early_sampler, calibration_from_late_sampler and calibration_null_outside_trim
     - yes
   * - T2
     - Injection removed only 56 to 84% of a phase error per edge, because vring was fed by a current and the charge left on it during the short was spent over the next cycles. A 2 pF capacitor and switches of 2 to 20 um did not change it.
     - serious
     - vring is regulated (vreg): the DAC's current sets vctl through a replica load, and a PMOS pass device with an error amplifier copies it to vring, which carries 200 pF of decoupling.
     - injection bench row injection_beta at every corner and ratio; vreg bench (output impedance, settling)
     - yes
   * - T3
     - Both slow-corner loop runs were still running after the bench's 60-minute limit, so no slow-corner row was judged and CI took 60 minutes.
     - serious
     - The cause was the operating point, not the step: the output buffer's AC-coupled latch rested at mid supply, clk_int with it, and the counter's dynamic flops had no DC solution. The loop deck now starts the latch with clk_int low, and the slow run finishes.
     - loop bench prints cpu_minutes at every corner and ratio; CI wall time in the README
     - yes
   * - T4
     - The loop bench started eight codes off the free-running zero, but the uncalibrated sampler held the ring 21 to 23 codes away, so the start was in effect 14 codes off on the other side.
     - moderate
     - CAL runs first on the injection deck through the logic, and the whole deck starts with that trim.
     - loop bench print-out: trim, settled code's distance from the zero-detuning code, bb sign changes in cycles 31 to 40
     - yes
   * - T5
     - locked_cycles counted a cycle as locked while the tracking loop was still slewing, so lock_tt read 10 of 10 at N = 16 with the code ramping.
     - moderate
     - No change to the row. The settling figures of T4 are printed beside it, and the lock plot shows the fine code.
     - loop bench print-out; lock plot
     - print-out: yes. Plot with the code: see the datasheet
   * - T6
     - vring at the top code at the slow corner sat 6 mV above VDD - 0.35 V, so the DAC's cells left saturation, and the bias current rose 26% from 27 to 125 C at a fixed process.
     - moderate
     - The regulator gives the DAC its compliance on vctl. The bias temperature coefficient is still to be set against the ring's.
     - tuning bench at the corners and the crossings; pending rows budget_vring_headroom and budget_bias_temperature
     - tuning bench: yes. Crossings: make crossings, recorded in doc/crossings.md
   * - U1
     - An impedance budget of a tenth of the ring's V/I leaves the ring a third of any disturbance, because its incremental dV/dI is only 284 to 438 ohm, and trk_clk stages clocked only with injection on add a load that only injection sees.
     - serious
     - vring at most a tenth of dV/dI (30 to 45 ohm) until the decoupling takes over and a few ohms at DC. The trk_clk stages switch on every reference edge.
     - vreg bench (z_vring_low_ohm, z_vring_peak_ohm); injection bench row injection_zero_shift
     - yes
   * - U2
     - A native-NMOS follower reaches only 1.16 to 1.20 V at the slow corner, below ratio 16.
     - serious
     - A PMOS pass device with an error amplifier.
     - tuning rows range_high at slow; vreg bench headroom
     - yes
   * - U3
     - CAL never ends when the null lies outside the trim range, and keeping the trim of the last sign change leaves up to a whole trim step.
     - serious
     - The trim saturates, CAL ends on 64 cycles or 8 cycles at an end, a first failure retries on the other crossing, a second sets the calibration error and FAIL. The trim kept is the mean of the four at the sign changes.
     - logic cases calibration_null_outside_trim, calibration_from_early_sampler, calibration_from_late_sampler
     - yes
   * - U4
     - CAL, 40 cycles and the 12-cycle step on the whole deck are 73 to 102 reference cycles, 21 to 32 CPU minutes at tt.
     - moderate
     - CAL on the smaller injection deck and 52 cycles on the whole deck.
     - loop bench cpu_minutes at every corner; pending row budget_loop_cpu where a corner exceeds 20
     - yes
   * - U5
     - A range of 2.4 at one corner cannot coexist with a 0.035% fine step and a 37% overlap in a binary DAC.
     - moderate
     - The separate range budget is dropped, and the two end budgets carry R1.
     - tuning rows at the corners and crossings
     - yes
   * - V1
     - At the fast corner the injection over-corrects and fully equalises stage 1, and near zero drift the held ring moves by up to 24 ps from one reference cycle to the next. The pulse width comes from VDD inverters and does not follow the ring.
     - serious
     - The pulse ends after copies of a ring stage in the chain, so that it spans 1.24 to 1.35 ring stage delays at every corner and ratio. A switch that never fully equalises stage 1 was tried in four attempts and not kept: a gate driven from the ring's supply left it too weak, and a 9 µm switch settled the held ring at fast on the injection bench but moved the loop's flip off the null at fast with N = 12 (doc/notes/injection-switch-fast.md).
     - injection bench spread_ps and curve_step_ps at every corner and ratio (row injection_spread); loop rows edge_deviation and reference_spur at fast, N = 12
     - in part; injection_spread, injection_beta and review_injection_fast stand in ``signoff/pending``
   * - V2
     - At a fixed trim the sampler's flip moves with temperature, and at N = 16 CAL runs off the trim at 125 °C. The untrimmed flip moves 21 to 25 codes between N = 12 and 16.
     - serious
     - The pulse is timed by the ring's copies like trk_clk, and CAL's null search ends on the null. In LOCKED the logic leaves out one pulse in 256 and steps the trim toward the null after a net eight votes of the samples that follow them (trim tracking, register bit trim_track, doc/notes/trim-tracking-locked.md).
     - logic cases trim_follows_null_over_temperature and trim_held_with_tracking_off; make trim-track (model and logic over a temperature ramp); make trim-temperature at N = 12 and 16 and the injection bench at the crossings with the pulse generator timed by the ring (doc/crossings.md); injection_trim_code at the corners
     - in part; with the chain the flip moves by more than 35 codes from -40 to 125 °C at N = 12 and CAL fails at 125 °C (doc/notes/flip-over-temperature-chain.md). A chain of pseudo-differential ring stage copies and a chain supply that copies vring were tried and not kept (doc/notes/pulsegen-temperature.md, doc/notes/chain-supply-offset.md), so review_trim_temperature and review_null_over_temperature stand in ``signoff/pending``
   * - V4
     - Random jitter was 9.98 ps at fast against 10 ps, and the supply path gave most of it: the bias cell's flicker reached vring through the DAC's gate line and the replica.
     - moderate
     - The bias cell drives the gate line through 130 kΩ, whose pole with the line's 100 to 150 pF of gates lies near 10 kHz. A transmission gate shorts the resistor while ring_en is low, so the line settles in BIAS as fast as before, and dummies take back its charge as it opens (doc/notes/bias-line-filter.md).
     - model bench rj_ps at every corner (rows random_jitter and rj_budget, the plan's 7.5 ps), bias_settle_us and bypass_step_lsb
     - yes
   * - V5
     - CI took 48 to 52 minutes of wall time and 284 to 311 CPU minutes, against the 30-minute aim and the plan's 200 CPU minutes. On a machine of the same size about 2.6 times slower the same run took 124 minutes and 695 CPU minutes, past the 120 minutes after which a run is cut off.
     - serious
     - Every bench prints the CPU time of its own process and all its simulations, and each bench was profiled by deck. The searches of the ring decks and the model bench start each free run from the state that the settled runs point to, the loop bench runs its timing decks, CAL and correction curve in two worker processes beside the whole deck, and decks stop when their window is read and save only what they write. No row, corner, ratio, sample, step rule or judged window changed. The budget is not met: the CI run of 9d2324c took 106 minutes and 626 CPU minutes on a machine about twice as slow as the one of the first runs, because the whole loop deck, CAL and the transistor decks that the rows and step rules fix take most of the time (README, Simulation cost). A faster zero-detuning search was tried and taken out again, because at fast and N = 12 it moved the loop onto a code where model_agreement missed.
     - CI wall and CPU time and the CPU minutes of every bench in the README; pending row budget_ci_time
     - yes; the budget is open
   * - V6
     - The loop holds the ring off the injection null. CAL trims the sampler with the code held at the free-running zero-detuning code, where the injected ring still drifts, so its trim lies 4 to 7 steps from the injection bench's flip and the ring runs 5 to 11 ps a cycle fast between pulses. The pulse generator's chain, which draws its charge from vring at each reference edge, bends the ring's phase within each cycle.
     - serious
     - CAL ends with a null search: one pulse in three is left out, the sample after it is trimmed to its flip, and the trim is moved as far beyond the first as the second lies short of it. The pulse generator's chain runs from vchain, a second copy of vctl in the regulator with its own decoupling.
     - logic cases calibration_off_zero_drift and calibration_search_at_trim_end; loop bench trim and drift_ps at every corner (row loop_drift), against the injection bench's trim_code (doc/notes/cal-null-search.md, doc/notes/pulsegen-ring-timed.md)
     - yes; loop_drift is still missed at two of six and stands in ``signoff/pending``
   * - V7
     - A ratio write outside 12 to 16 is taken as written. Ratios 9 to 11 and 17 to 23 lock out of the specified range where the ring reaches them (20 at 1 GHz), and further out the write drops the running clock and ends in FAIL.
     - moderate
     - A write outside 12 to 16 is ignored, so the running clock and its lock are kept, and status bit 12, ratio_error, is set until the next valid write.
     - logic bench cases ratio_outside_range (31 written in BIAS, then 11, 17 and 31 while locked at 16, then 14) and register_map (each ratio write read back with the flag)
     - yes
   * - W1
     - A band hop moved the integrator 80 codes against the DAC's coarse unit of 66.2, so the ring drifted 40 ps a cycle after each hop.
     - serious
     - Band step of 66 codes.
     - rows hop_edge_deviation, band_hop_step
     - yes
