// Clock multiplier control logic

module ilcm_ctrl (
    input  logic        clk_ctrl,
    input  logic        rst_n,
    input  logic [3:0]  tdc,
    input  logic [4:0]  count,
    input  logic        bb,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [5:0]  coarse,
    output logic [6:0]  fine,
    output logic [5:0]  trk_trim,
    output logic        bias_en,
    output logic        ring_en,
    output logic        inj_en,
    output logic        out_en
);

    typedef enum logic [3:0] {
        MANUAL  = 4'd0,
        BIAS    = 4'd1,
        RING    = 4'd2,
        SEARCH  = 4'd3,
        ACQUIRE = 4'd4,
        INJECT  = 4'd5,
        CAL     = 4'd6,
        TRACK   = 4'd7,
        LOCKED  = 4'd8,
        FAIL    = 4'd9
    } state_t;

    localparam logic [1:0] MODE_ACQUIRE = 2'd1;
    localparam logic [1:0] MODE_TRACK = 2'd2;
    localparam logic [1:0] MODE_SEQUENCE = 2'd3;

    // integrator scale and band hop limits
    localparam int FRACTION = 6;
    localparam logic signed [21:0] FINE_LOW = 22'sd16 <<< FRACTION;
    localparam logic signed [21:0] FINE_HIGH = 22'sd112 <<< FRACTION;
    localparam logic signed [21:0] FINE_MAX = (22'sd128 <<< FRACTION) - 22'sd1;
    // The DAC's coarse unit is 65.9 to 66.2 fine units at every corner, so a
    // band hop moves the DAC current by under a quarter of a fine step.
    localparam int BAND_STEP = 66;
    localparam logic signed [21:0] HOP = 22'(BAND_STEP) <<< FRACTION;
    localparam logic [1:0] SKIPPED_SAMPLES = 2'd2;
    localparam logic signed [15:0] FINE_MIDDLE = 16'sd64 <<< FRACTION;

    // sequence timing in reference cycles
    localparam logic [9:0] RING_CYCLES = 10'd8;
    localparam logic [9:0] SEARCH_SETTLE = 10'd3;
    localparam logic [9:0] ACQUIRE_LIMIT = 10'd500;
    localparam logic [5:0] SETTLED_CYCLES = 6'd32;
    localparam logic [9:0] INJECT_CYCLES = 10'd16;
    localparam logic [9:0] CAL_LIMIT = 10'd64;
    localparam logic [3:0] TRIM_END_LIMIT = 4'd8;
    localparam logic [2:0] CAL_CHANGES = 3'd4;
    localparam logic [9:0] NULL_LIMIT = 10'd60;
    localparam logic [4:0] RAIL_CYCLES = 5'd16;

    // trim tracking in LOCKED, one pulse left out in 256 cycles
    localparam logic [7:0] FOLLOW_SKIP = 8'd253;
    localparam logic [7:0] FOLLOW_SAMPLE = 8'd255;
    localparam logic signed [3:0] FOLLOW_VOTES = 4'sd7;

    // registers
    logic [1:0]  mode;
    logic        bias_enable, ring_enable, inj_enable, out_enable;
    logic        bb_invert, trim_invert, trim_track;
    logic [4:0]  ratio;
    logic        ratio_written;
    logic [9:0]  kp;
    logic [7:0]  ki, kbb_acquire, kbb_track;
    logic [7:0]  window, bias_time;
    logic [3:0]  settle_threshold, span_threshold, loss_threshold, sign_threshold;
    logic [5:0]  manual_coarse;
    logic [6:0]  manual_fine;
    logic [5:0]  manual_trim;
    logic [2:0]  target;

    // phase detector
    logic        phase_enable, phase_hold;
    logic        error_valid;
    logic signed [15:0] phase_error;
    logic [7:0]  measured;
    logic [2:0]  phase_target;

    // loop state
    state_t      state, state_next;
    logic        sequence_mode, sequence_active, sequencing;
    logic signed [15:0] integrator;
    logic [5:0]  trim;
    logic [1:0]  skip;
    logic [1:0]  sign_changes;
    logic        last_bb, bb_valid;
    logic        range_error, calibration_error, locked;
    logic        crossing_moved, crossing_wrong;
    logic [9:0]  timer;
    logic [12:0] zero_code;

    // loop filter
    logic        acquiring, tracking, hopping, loop_running, slow, bb_change;
    logic signed [10:0] error_clipped;
    logic signed [21:0] integral_step, proportional, integral_q, proportional_q;
    logic        product_valid;
    // Kept apart in synthesis, so that bb only drives the final select.
    (* keep *) logic [28:0] held_step, up_step, down_step;
    (* keep *) logic [5:0] trim_up, trim_down;
    logic [28:0] step;
    logic signed [21:0] integrator_next, fine_sum, held_integrator;
    logic [5:0]  coarse_next;
    logic [6:0]  fine_next;
    logic        at_limit, bang_bang;
    logic [7:0]  kbb;

    // band search
    logic [7:0]  last_measured, increment;
    logic [17:0] window_sum, target_total;
    logic [7:0]  chain_increment, corrected;
    logic signed [7:0] increment_delta;
    logic signed [8:0] slips, slips_next, end_correction;
    logic signed [5:0] slip;
    logic        window_first, window_last;
    logic signed [18:0] trial_error;
    logic [17:0] trial_distance;
    logic        trial_end, trial_kept, local_search, zero_trial;
    logic [2:0]  search_bit;
    logic [5:0]  search_result, search_top;
    logic        kept_valid, rejected_valid;
    logic [5:0]  kept_band, rejected_band;
    logic [17:0] kept_distance, rejected_distance;
    logic        search_done;
    logic [5:0]  search_next, search_choice;
    logic        keep_valid_now, reject_valid_now;
    logic [5:0]  keep_band_now, reject_band_now;
    logic [17:0] keep_distance_now, reject_distance_now;

    // acquisition
    logic [12:0] code;
    logic [15:0] error_size;
    logic        settled_sample;
    logic [5:0]  settle_count;
    logic [7:0]  average_count;
    logic [19:0] average_sum;
    logic        average_done;
    logic [4:0]  rail_count;
    logic [15:0] rail_start_error;
    logic        on_rail, at_end_band, rail_done, rail_growing;

    // sampler calibration
    logic [2:0]  cal_changes;
    logic [7:0]  cal_sum;
    logic [3:0]  trim_end_count;
    logic        cal_done, cal_failed, cal_complete;
    logic        cal_change_q, track_change_q;
    logic [5:0]  trim_previous;
    logic signed [14:0] held_fine;
    logic [5:0]  held_coarse;
    logic [6:0]  held_fine_code;
    logic [5:0]  trim_step;
    logic [5:0]  trim_mean;
    logic        crossing_right;
    logic [2:0]  crossing_distance;
    logic        null_search, skip_pulse, null_found;
    logic [1:0]  null_slot;
    logic [5:0]  trim_held, trim_null, trim_bound;
    logic [7:0]  trim_extended, trim_beyond;

    // trim tracking
    logic        follow_skip, follow_sample, follow_late;
    logic signed [3:0] follow_votes;

    // lock detector
    logic [4:0]  block_count;
    logic [17:0] block_sum;
    logic [12:0] code_low, code_high, block_low, block_high, block_mean;
    logic        signs_enough;
    logic [3:0]  half_changes;
    logic [4:0]  half_total;
    logic [15:0] drift_reference;
    logic        drift_valid;
    logic        half_end, block_end, qualified, lost;
    logic [15:0] drift;
    logic [4:0]  loss_rail_count;

    ilcm_regs registers (
        .clk_ctrl, .rst_n, .addr, .wdata, .we, .rdata,
        .mode, .bias_en(bias_enable), .ring_en(ring_enable),
        .inj_en(inj_enable), .out_en(out_enable), .bb_invert, .trim_invert, .trim_track,
        .ratio, .ratio_written, .kp, .ki, .kbb_acquire, .kbb_track,
        .window, .bias_time, .settle_threshold, .span_threshold,
        .loss_threshold, .sign_threshold,
        .manual_coarse, .manual_fine, .manual_trim, .target,
        .coarse, .fine, .trim, .tdc, .state(state), .locked,
        .range_error, .calibration_error, .crossing_moved,
        .phase_error(phase_error), .integrator(integrator), .zero_code
    );

    ilcm_phase phase (
        .clk_ctrl, .rst_n,
        .enable(phase_enable),
        .ratio, .target(phase_target), .tdc, .count, .measured, .error_valid,
        .error(phase_error)
    );

    // select the loop path of the mode and state
    assign sequence_mode = mode == MODE_SEQUENCE;
    assign sequencing = sequence_mode && sequence_active;
    assign acquiring = mode == MODE_ACQUIRE || (sequencing && state == ACQUIRE);
    assign tracking = (mode == MODE_TRACK && inj_enable)
        || (sequencing && (state == INJECT || state == TRACK || state == LOCKED));
    assign hopping = !(sequencing && state == ACQUIRE);
    assign loop_running = mode == MODE_ACQUIRE || mode == MODE_TRACK
        || (sequencing && (state == ACQUIRE || state == INJECT || state == CAL
                           || state == TRACK || state == LOCKED));
    assign phase_enable = loop_running && !phase_hold;
    assign phase_target = crossing_moved ? target + 3'd4 : target;

    // saturate the error to the reach of the gains
    always_comb begin
        if (phase_error > 16'sd1023)
            error_clipped = 11'sd1023;
        else if (phase_error < -16'sd1023)
            error_clipped = -11'sd1023;
        else
            error_clipped = 11'(phase_error);
    end

    assign integral_step = 22'(error_clipped) * 22'($signed({1'b0, ki}));
    assign proportional = 22'(error_clipped) * 22'($signed({1'b0, kp}));

    // Register the products, so that the multipliers and the integrator
    // each get a whole cycle at the slow corner.
    always_ff @(negedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) begin
            integral_q <= '0;
            proportional_q <= '0;
            product_valid <= 1'b0;
        end else begin
            integral_q <= integral_step;
            proportional_q <= proportional;
            product_valid <= error_valid && phase_enable;
        end
    end

    // bb high means the ring is slow
    assign slow = bb ^ bb_invert;
    assign kbb = sign_changes == 2'd2 ? kbb_track : kbb_acquire;
    assign bb_change = bb_valid && slow != last_bb;

    // One integrator step with the band hop and the clamp, packed as
    // {at_limit, coarse, integrator}.
    function automatic logic [28:0] advance(input logic signed [21:0] sum,
                                            input logic [5:0] band, input logic hop_on);
        logic signed [21:0] next;
        logic [5:0] next_band;
        logic limit;
        next = sum;
        next_band = band;
        limit = 1'b0;
        if (hop_on && sum < FINE_LOW && band != 6'd0) begin
            next = sum + HOP;
            next_band = band - 6'd1;
        end else if (hop_on && sum >= FINE_HIGH && band != 6'd63) begin
            next = sum - HOP;
            next_band = band + 6'd1;
        end
        if (next < 22'sd0) begin
            next = '0;
            limit = 1'b1;
        end else if (next > FINE_MAX) begin
            next = FINE_MAX;
            limit = 1'b1;
        end
        return {limit, next_band, next};
    endfunction

    // Work out both bang-bang steps ahead and let bb pick one, which keeps
    // the path from bb to the codes within the half cycle after the sample.
    assign held_step = advance(acquiring && product_valid ? 22'(integrator) + integral_q
                               : 22'(integrator), coarse, hopping);
    assign up_step = advance(22'(integrator) + 22'(kbb), coarse, hopping);
    assign down_step = advance(22'(integrator) - 22'(kbb), coarse, hopping);
    assign bang_bang = tracking && skip == 2'd0 && !follow_sample;
    assign step = bang_bang ? (slow ? up_step : down_step) : held_step;
    assign integrator_next = $signed(step[21:0]);
    assign coarse_next = step[27:22];
    assign at_limit = step[28];

    // add the proportional path while acquiring
    assign held_integrator = $signed(held_step[21:0]);

    always_comb begin
        fine_sum = held_integrator;
        if (acquiring && product_valid)
            fine_sum = held_integrator + proportional_q;
        if (fine_sum < 22'sd0)
            fine_sum = '0;
        else if (fine_sum > FINE_MAX)
            fine_sum = FINE_MAX;
    end

    assign fine_next = bang_bang ? 7'(integrator_next >>> FRACTION) : 7'(fine_sum >>> FRACTION);

    // combined code, which a band hop leaves unchanged
    assign code = 13'(coarse) * 13'(BAND_STEP) + 13'(fine);
    assign error_size = phase_error < 0 ? 16'(-phase_error) : 16'(phase_error);

    // Measure a search trial by adding raw increments modulo 256, so that a
    // count captured one cycle late adds 8 and then takes it back.
    assign increment = measured - last_measured;

    // A late capture just before the window or on its last sample is not
    // taken back. Each increment is also chained to the one before it to
    // within half a count, and the slips of whole counts are summed. A chain
    // that started on a late capture slips on nearly every increment, so
    // more than W/2 slips mark the first increment as wrong instead.
    assign window_first = timer == SEARCH_SETTLE;
    assign window_last = timer == SEARCH_SETTLE + 10'(window) - 10'd1;
    assign increment_delta = $signed(increment - chain_increment);
    assign slip = -6'((9'(increment_delta) + 9'sd4) >>> 3);
    assign corrected = increment + {slip[4:0], 3'd0};
    assign slips_next = window_first ? 9'sd0 : slips + 9'(slip);
    always_comb begin
        end_correction = slips_next;
        if (slips_next > $signed({2'b0, window[7:1]}))
            end_correction = slips_next - $signed({1'b0, window});
        else if (slips_next < -$signed({2'b0, window[7:1]}))
            end_correction = slips_next + $signed({1'b0, window});
    end
    assign trial_error = $signed({1'b0, window_sum}) - $signed({1'b0, target_total});
    assign trial_distance = trial_error < 0 ? 18'(-trial_error) : 18'(trial_error);
    assign trial_end = state == SEARCH && timer == SEARCH_SETTLE + 10'(window);
    assign trial_kept = trial_error <= 0;

    // keep the trial band or reject it, then pick the next trial
    always_comb begin
        keep_valid_now = kept_valid;
        keep_band_now = kept_band;
        keep_distance_now = kept_distance;
        reject_valid_now = rejected_valid;
        reject_band_now = rejected_band;
        reject_distance_now = rejected_distance;
        if (trial_kept) begin
            keep_valid_now = 1'b1;
            keep_band_now = coarse;
            keep_distance_now = trial_distance;
        end else begin
            reject_valid_now = 1'b1;
            reject_band_now = coarse;
            reject_distance_now = trial_distance;
        end

        search_done = 1'b0;
        search_next = coarse;
        if (local_search) begin
            if (!trial_kept || coarse == search_top)
                search_done = 1'b1;
            else
                search_next = coarse + 6'd1;
        end else if (zero_trial) begin
            search_done = 1'b1;
        end else if (search_bit != 3'd0) begin
            search_next = (trial_kept ? coarse : search_result) | (6'd1 << (search_bit - 3'd1));
        end else if (!keep_valid_now) begin
            search_next = 6'd0;
        end else begin
            search_done = 1'b1;
        end

        // the nearer of the last band kept and the last band rejected
        if (keep_valid_now && reject_valid_now)
            search_choice = reject_distance_now < keep_distance_now ? reject_band_now : keep_band_now;
        else if (keep_valid_now)
            search_choice = keep_band_now;
        else
            search_choice = reject_band_now;
    end

    // settle, average and rail checks of ACQUIRE
    assign settled_sample = error_valid && error_size <= 16'(settle_threshold);
    assign average_done = settled_sample && settle_count == SETTLED_CYCLES && average_count == 8'd127;
    assign on_rail = fine == 7'd0 || fine == 7'd127;
    assign at_end_band = (fine == 7'd0 && coarse == 6'd0) || (fine == 7'd127 && coarse == 6'd63);
    assign rail_done = on_rail && rail_count == RAIL_CYCLES - 5'd1;
    assign rail_growing = error_size > rail_start_error;

    // crossing check at the end of INJECT
    assign crossing_distance = measured[2:0] - phase_target;
    assign crossing_right = crossing_distance <= 3'd2 || crossing_distance >= 3'd6;

    // CAL holds the fine code at the stored code in the present band
    always_comb begin
        held_fine = $signed({2'b0, zero_code}) - $signed(15'(coarse) * 15'(BAND_STEP));
        held_coarse = coarse;
        if (held_fine > 15'sd127 && coarse != 6'd63) begin
            held_fine = held_fine - 15'(BAND_STEP);
            held_coarse = coarse + 6'd1;
        end else if (held_fine < 15'sd0 && coarse != 6'd0) begin
            held_fine = held_fine + 15'(BAND_STEP);
            held_coarse = coarse - 6'd1;
        end
        if (held_fine < 15'sd0)
            held_fine_code = 7'd0;
        else if (held_fine > 15'sd127)
            held_fine_code = 7'd127;
        else
            held_fine_code = 7'(held_fine);
    end

    // step the trim toward the sampler null, saturating at its ends
    assign trim_up = trim == 6'd63 ? trim : trim + 6'd1;
    assign trim_down = trim == 6'd0 ? trim : trim - 6'd1;
    assign trim_step = slow ^ trim_invert ? trim_up : trim_down;

    assign trim_mean = 6'((cal_sum + 8'(trim_previous) + 8'd2) >> 2);
    assign cal_done = state == CAL && cal_complete;
    assign cal_failed = state == CAL && !cal_complete && !null_search
        && (timer == CAL_LIMIT - 10'd1
            || ((trim == 6'd0 || trim == 6'd63) && trim_end_count == TRIM_END_LIMIT - 4'd1));

    // Second step of CAL: one pulse in three is left out, and the sample
    // after it, which carries one more cycle of uncorrected drift, is
    // trimmed to its flip as the first step trimmed the held ring. The held
    // ring sits off the null by the drift over beta, and the left-out pulse
    // adds the drift once more, so the null lies as far beyond the first
    // trim as the second lies short of it (beta taken as 1).
    assign skip_pulse = sequencing && state == CAL && state_next == CAL && null_search
        && !cal_complete && null_slot == 2'd1 && !null_found;
    assign null_found = null_search && cal_change_q && cal_changes == CAL_CHANGES - 3'd1;
    assign trim_extended = {1'b0, trim_held, 1'b0} - 8'(trim_mean);
    assign trim_beyond = {1'b0, trim_held, 1'b0} - 8'(trim);

    // clamp a trim sum to 0 to 63
    function automatic logic [5:0] clamp_trim(input logic [7:0] value);
        logic [5:0] clamped;
        if (value[7])
            clamped = 6'd0;
        else if (value > 8'd63)
            clamped = 6'd63;
        else
            clamped = value[5:0];
        return clamped;
    endfunction

    assign trim_null = clamp_trim(trim_extended);
    assign trim_bound = clamp_trim(trim_beyond);

    // In LOCKED the pulse after timer 253 of every 256 is left out, as in
    // CAL's null search, and the sample at 255 carries the extra drift. The
    // timer runs free in LOCKED, so its low byte paces the skips. That
    // sample lies beyond the trim on the side to which CAL would step, so
    // the null lies on the other side, and the trim moves one step that
    // way after a net eight such votes. Fewer votes let the trim wander
    // two codes about the null in the model, because the bang-bang dither
    // moves each sample by more than one trim step's drift.
    assign follow_skip = sequencing && state == LOCKED && state_next == LOCKED && trim_track
        && timer[7:0] == FOLLOW_SKIP;
    assign follow_sample = sequencing && state == LOCKED && trim_track && timer[7:0] == FOLLOW_SAMPLE;
    assign follow_late = slow ^ trim_invert;

    // lock rule over blocks of 32 cycles and loss of lock over 16
    assign half_end = block_count[3:0] == 4'd15;
    assign half_total = 5'(half_changes) + 5'(track_change_q);
    assign block_end = block_count == 5'd31;
    assign block_low = block_count == 5'd0 || code < code_low ? code : code_low;
    assign block_high = block_count == 5'd0 || code > code_high ? code : code_high;
    assign block_mean = 13'((block_sum + 18'(code) + 18'd16) >> 5);
    assign drift = phase_error >= $signed(drift_reference)
        ? 16'(phase_error - $signed(drift_reference)) : 16'($signed(drift_reference) - phase_error);
    assign qualified = block_high <= block_mean + 13'(span_threshold)
        && block_low + 13'(span_threshold) >= block_mean
        && signs_enough && half_total >= 5'(sign_threshold);
    assign lost = (half_end && drift_valid && drift > 16'(loss_threshold))
        || (at_end_band && loss_rail_count == RAIL_CYCLES - 5'd1);

    // next state
    always_comb begin
        state_next = state;
        if (!sequence_mode) begin
            if (mode == MODE_ACQUIRE)
                state_next = ACQUIRE;
            else if (mode == MODE_TRACK)
                if (inj_enable && skip == 2'd0)
                    state_next = TRACK;
                else
                    state_next = INJECT;
            else
                state_next = MANUAL;
        end else if (!sequence_active) begin
            state_next = BIAS;
        end else if (ratio_written && state != BIAS && state != RING) begin
            state_next = SEARCH;
        end else begin
            case (state)
                BIAS:
                    if (11'(timer) + 11'd1 >= {1'b0, bias_time, 2'd0})
                        state_next = RING;
                RING:
                    if (timer == RING_CYCLES - 10'd1)
                        state_next = SEARCH;
                SEARCH:
                    if (trial_end && search_done)
                        state_next = ACQUIRE;
                ACQUIRE:
                    if (rail_done && at_end_band && rail_growing)
                        state_next = FAIL;
                    else if (average_done)
                        state_next = INJECT;
                    else if (timer == ACQUIRE_LIMIT - 10'd1)
                        state_next = SEARCH;
                INJECT:
                    if (timer == INJECT_CYCLES - 10'd1) begin
                        if (crossing_right)
                            state_next = CAL;
                        else if (crossing_wrong)
                            state_next = FAIL;
                        else
                            state_next = ACQUIRE;
                    end
                // A first CAL failure is read as the wrong crossing, because bb
                // is inverted there. After the target has moved, it is a null
                // beyond the trim range.
                CAL:
                    if (cal_done)
                        state_next = TRACK;
                    else if (cal_failed && crossing_wrong)
                        state_next = FAIL;
                    else if (cal_failed)
                        state_next = ACQUIRE;
                TRACK:
                    if (lost)
                        state_next = SEARCH;
                    else if (locked)
                        state_next = LOCKED;
                LOCKED:
                    if (lost)
                        state_next = SEARCH;
                default: ;
            endcase
        end
    end

    // enables of each state
    always_ff @(negedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) begin
            {bias_en, ring_en, inj_en, out_en} <= 4'b0000;
        end else if (!sequence_mode) begin
            {bias_en, ring_en, inj_en, out_en} <= {bias_enable, ring_enable, inj_enable, out_enable};
        end else begin
            case (state_next)
                BIAS: {bias_en, ring_en, inj_en, out_en} <= 4'b1000;
                RING, SEARCH, ACQUIRE, FAIL: {bias_en, ring_en, inj_en, out_en} <= 4'b1100;
                INJECT, TRACK: {bias_en, ring_en, inj_en, out_en} <= 4'b1110;
                CAL: {bias_en, ring_en, inj_en, out_en} <= {2'b11, !skip_pulse, 1'b0};
                LOCKED: {bias_en, ring_en, inj_en, out_en} <= {2'b11, !follow_skip, 1'b1};
                default: {bias_en, ring_en, inj_en, out_en} <= 4'b0000;
            endcase
        end
    end

    always_ff @(negedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) begin
            state <= MANUAL;
            sequence_active <= 1'b0;
            timer <= '0;
            integrator <= FINE_MIDDLE;
            coarse <= 6'd32;
            fine <= 7'd64;
            trim <= 6'd32;
            skip <= SKIPPED_SAMPLES;
            sign_changes <= 2'd0;
            last_bb <= 1'b0;
            bb_valid <= 1'b0;
            range_error <= 1'b0;
            calibration_error <= 1'b0;
            crossing_moved <= 1'b0;
            crossing_wrong <= 1'b0;
            locked <= 1'b0;
            zero_code <= '0;
            phase_hold <= 1'b0;
            last_measured <= '0;
            chain_increment <= '0;
            slips <= '0;
            trim_previous <= '0;
            cal_change_q <= 1'b0;
            track_change_q <= 1'b0;
            window_sum <= '0;
            target_total <= '0;
            local_search <= 1'b0;
            zero_trial <= 1'b0;
            search_bit <= 3'd0;
            search_result <= '0;
            search_top <= '0;
            kept_valid <= 1'b0;
            rejected_valid <= 1'b0;
            kept_band <= '0;
            rejected_band <= '0;
            kept_distance <= '0;
            rejected_distance <= '0;
            settle_count <= '0;
            average_count <= '0;
            average_sum <= '0;
            rail_count <= '0;
            rail_start_error <= '0;
            cal_changes <= '0;
            cal_sum <= '0;
            cal_complete <= 1'b0;
            trim_end_count <= '0;
            null_search <= 1'b0;
            null_slot <= '0;
            trim_held <= '0;
            block_count <= '0;
            block_sum <= '0;
            code_low <= '0;
            code_high <= '0;
            signs_enough <= 1'b1;
            half_changes <= '0;
            drift_reference <= '0;
            drift_valid <= 1'b0;
            loss_rail_count <= '0;
            follow_votes <= '0;
        end else begin
            state <= state_next;
            sequence_active <= sequence_mode;
            timer <= state_next != state ? '0 : timer + 10'd1;
            phase_hold <= 1'b0;
            last_measured <= measured;
            trim_previous <= trim;
            cal_change_q <= sequencing && state == CAL && state_next == CAL && skip == 2'd0
                && !cal_complete && bb_change && (!null_search || null_slot == 2'd0);
            track_change_q <= sequencing && (state == TRACK || state == LOCKED) && skip == 2'd0
                && !follow_sample && bb_change;
            target_total <= 18'({13'(ratio) * 13'(window), 3'd0});

            // bench modes and manual mode
            if (!sequence_mode) begin
                calibration_error <= 1'b0;
                crossing_moved <= 1'b0;
                crossing_wrong <= 1'b0;
                locked <= 1'b0;
                trim <= manual_trim;
                if (loop_running) begin
                    integrator <= 16'(integrator_next);
                    coarse <= coarse_next;
                    fine <= fine_next;
                    if (at_limit)
                        range_error <= 1'b1;
                    if (!tracking) begin
                        skip <= SKIPPED_SAMPLES;
                        sign_changes <= 2'd0;
                        bb_valid <= 1'b0;
                    end else if (skip != 2'd0) begin
                        // the first samples still carry the acquisition phase error
                        skip <= skip - 2'd1;
                    end else begin
                        last_bb <= slow;
                        bb_valid <= 1'b1;
                        if (bb_change && sign_changes != 2'd2)
                            sign_changes <= sign_changes + 2'd1;
                    end
                end else begin
                    integrator <= 16'($signed({1'b0, manual_fine})) <<< FRACTION;
                    coarse <= manual_coarse;
                    fine <= manual_fine;
                    skip <= SKIPPED_SAMPLES;
                    sign_changes <= 2'd0;
                    bb_valid <= 1'b0;
                    range_error <= 1'b0;
                end

            // start of the sequence
            end else if (state_next == BIAS) begin
                integrator <= FINE_MIDDLE;
                coarse <= 6'd32;
                fine <= 7'd64;
                trim <= manual_trim;
                range_error <= 1'b0;
                calibration_error <= 1'b0;
                crossing_moved <= 1'b0;
                crossing_wrong <= 1'b0;
                locked <= 1'b0;

            // enter SEARCH, over every band or within two of the last
            end else if (state_next == SEARCH && (state != SEARCH || ratio_written)) begin
                locked <= 1'b0;
                integrator <= FINE_MIDDLE;
                fine <= 7'd64;
                window_sum <= '0;
                zero_trial <= 1'b0;
                kept_valid <= 1'b0;
                rejected_valid <= 1'b0;
                search_result <= '0;
                settle_count <= '0;
                average_count <= '0;
                average_sum <= '0;
                rail_count <= '0;
                if (ratio_written) begin
                    range_error <= 1'b0;
                    calibration_error <= 1'b0;
                    crossing_moved <= 1'b0;
                    crossing_wrong <= 1'b0;
                end
                if ((state == TRACK || state == LOCKED) && !ratio_written) begin
                    local_search <= 1'b1;
                    coarse <= coarse < 6'd2 ? 6'd0 : coarse - 6'd2;
                    search_top <= coarse > 6'd61 ? 6'd63 : coarse + 6'd2;
                end else begin
                    local_search <= 1'b0;
                    coarse <= 6'd32;
                    search_bit <= 3'd5;
                end

            // leave SEARCH at the chosen band
            end else if (state == SEARCH) begin
                if (window_first)
                    chain_increment <= increment;
                else
                    chain_increment <= corrected;
                if (timer >= SEARCH_SETTLE)
                    slips <= slips_next;
                if (window_last)
                    window_sum <= window_sum + 18'(increment) + 18'($signed({end_correction, 3'd0}));
                else if (timer >= SEARCH_SETTLE)
                    window_sum <= window_sum + 18'(increment);
                if (trial_end) begin
                    kept_valid <= keep_valid_now;
                    kept_band <= keep_band_now;
                    kept_distance <= keep_distance_now;
                    rejected_valid <= reject_valid_now;
                    rejected_band <= reject_band_now;
                    rejected_distance <= reject_distance_now;
                    if (trial_kept)
                        search_result <= coarse;
                    if (search_bit != 3'd0)
                        search_bit <= search_bit - 3'd1;
                    else
                        zero_trial <= 1'b1;
                    coarse <= search_done ? search_choice : search_next;
                    window_sum <= '0;
                    timer <= '0;
                end

            // enter ACQUIRE, first from the search band, later from the present codes
            end else if (state_next == ACQUIRE && state != ACQUIRE) begin
                phase_hold <= 1'b1;
                settle_count <= '0;
                average_count <= '0;
                average_sum <= '0;
                rail_count <= '0;
                if (state == CAL || (state == INJECT && !crossing_right)) begin
                    crossing_moved <= !crossing_moved;
                    crossing_wrong <= 1'b1;
                end
                integrator <= 16'($signed({1'b0, fine})) <<< FRACTION;

            // acquire, moving one band after 16 cycles on a rail
            end else if (state == ACQUIRE) begin
                integrator <= 16'(integrator_next);
                coarse <= coarse_next;
                fine <= fine_next;

                if (settled_sample) begin
                    if (settle_count != SETTLED_CYCLES) begin
                        settle_count <= settle_count + 6'd1;
                    end else begin
                        average_sum <= average_sum + 20'(code);
                        average_count <= average_count + 8'd1;
                    end
                end else if (error_valid) begin
                    settle_count <= '0;
                    average_count <= '0;
                    average_sum <= '0;
                end
                if (average_done)
                    zero_code <= 13'((average_sum + 20'(code)) >> 7);
                if (state_next == INJECT) begin
                    skip <= SKIPPED_SAMPLES;
                    sign_changes <= 2'd0;
                    bb_valid <= 1'b0;
                end

                if (!on_rail) begin
                    rail_count <= '0;
                end else if (rail_count == 5'd0) begin
                    rail_count <= 5'd1;
                    rail_start_error <= error_size;
                end else if (!rail_done) begin
                    rail_count <= rail_count + 5'd1;
                end else if (at_end_band) begin
                    if (rail_growing)
                        range_error <= 1'b1;
                    rail_count <= '0;
                end else begin
                    rail_count <= '0;
                    coarse <= fine == 7'd127 ? coarse + 6'd1 : coarse - 6'd1;
                    integrator <= FINE_MIDDLE;
                    fine <= 7'd64;
                    phase_hold <= 1'b1;
                    settle_count <= '0;
                    average_count <= '0;
                    average_sum <= '0;
                end

            // enter CAL at the stored code
            end else if (state_next == CAL && state != CAL) begin
                coarse <= held_coarse;
                fine <= held_fine_code;
                integrator <= 16'($signed({1'b0, held_fine_code})) <<< FRACTION;
                trim <= manual_trim;
                skip <= SKIPPED_SAMPLES;
                bb_valid <= 1'b0;
                cal_changes <= '0;
                cal_sum <= '0;
                cal_complete <= 1'b0;
                trim_end_count <= '0;
                null_search <= 1'b0;
                locked <= 1'b0;

            // step the trim, keeping those at the sign changes
            end else if (state == CAL) begin
                if (state_next == FAIL)
                    calibration_error <= 1'b1;
                if (cal_done)
                    crossing_wrong <= 1'b0;
                null_slot <= null_slot == 2'd2 ? 2'd0 : null_slot + 2'd1;
                if (cal_complete) begin
                    skip <= SKIPPED_SAMPLES;
                    sign_changes <= 2'd0;
                    bb_valid <= 1'b0;
                end else if (skip != 2'd0) begin
                    skip <= skip - 2'd1;
                end else if (!null_search || null_slot == 2'd0) begin
                    last_bb <= slow;
                    bb_valid <= 1'b1;
                    trim <= trim_step;
                end
                if (cal_change_q && !cal_complete) begin
                    cal_changes <= cal_changes + 3'd1;
                    cal_sum <= cal_sum + 8'(trim_previous);
                    if (cal_changes == CAL_CHANGES - 3'd1 && !null_search) begin
                        // start the null search from the first trim
                        trim <= trim_mean;
                        trim_held <= trim_mean;
                        null_search <= 1'b1;
                        null_slot <= 2'd1;
                        cal_changes <= '0;
                        cal_sum <= '0;
                        bb_valid <= 1'b0;
                        timer <= '0;
                    end else if (null_found) begin
                        trim <= trim_null;
                        cal_complete <= 1'b1;
                    end
                end

                // A null search that runs into an end of the trim shows that
                // the null lies at least as far beyond the first trim, and
                // one that finds no flip in time keeps the first trim.
                if (null_search && !cal_complete) begin
                    if ((trim == 6'd0 || trim == 6'd63) && trim_end_count == TRIM_END_LIMIT - 4'd1) begin
                        trim <= trim_bound;
                        cal_complete <= 1'b1;
                    end else if (timer == NULL_LIMIT - 10'd1) begin
                        trim <= trim_held;
                        cal_complete <= 1'b1;
                    end
                end
                if (trim == 6'd0 || trim == 6'd63)
                    trim_end_count <= trim_end_count + 4'd1;
                else
                    trim_end_count <= '0;

            // track the reference and qualify or keep the lock
            end else if (state == INJECT || state == TRACK || state == LOCKED) begin
                integrator <= 16'(integrator_next);
                coarse <= coarse_next;
                fine <= fine_next;
                if (state_next == FAIL)
                    calibration_error <= 1'b1;

                if (skip != 2'd0) begin
                    skip <= skip - 2'd1;
                end else if (!follow_sample) begin
                    last_bb <= slow;
                    bb_valid <= 1'b1;
                    if (bb_change && sign_changes != 2'd2)
                        sign_changes <= sign_changes + 2'd1;
                end

                // count the votes of the samples after a left-out pulse
                if (state != LOCKED) begin
                    follow_votes <= '0;
                end else if (follow_sample) begin
                    if (follow_late && follow_votes == -FOLLOW_VOTES) begin
                        trim <= trim_down;
                        follow_votes <= '0;
                    end else if (!follow_late && follow_votes == FOLLOW_VOTES) begin
                        trim <= trim_up;
                        follow_votes <= '0;
                    end else begin
                        follow_votes <= follow_late ? follow_votes - 4'sd1 : follow_votes + 4'sd1;
                    end
                end

                if (state == INJECT) begin
                    block_count <= '0;
                    block_sum <= '0;
                    signs_enough <= 1'b1;
                    half_changes <= '0;
                    drift_valid <= 1'b0;
                    loss_rail_count <= '0;
                end else begin
                    block_count <= block_count + 5'd1;
                    block_sum <= block_end ? '0 : block_sum + 18'(code);
                    code_low <= block_low;
                    code_high <= block_high;
                    half_changes <= half_end ? '0 : half_changes + 4'(track_change_q);
                    if (half_end && half_total < 5'(sign_threshold))
                        signs_enough <= 1'b0;
                    if (half_end) begin
                        drift_reference <= phase_error;
                        drift_valid <= 1'b1;
                    end
                    if (block_end) begin
                        locked <= qualified;
                        signs_enough <= 1'b1;
                    end
                    loss_rail_count <= at_end_band ? loss_rail_count + 5'd1 : '0;
                end
            end
        end
    end

    assign trk_trim = trim;

endmodule
