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

    // Every sequencer state has its code now, although the manual, acquire
    // and track modes reach only MANUAL, ACQUIRE, INJECT and TRACK.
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

    // integrator scale and band hop limits
    localparam int FRACTION = 6;
    localparam logic signed [21:0] FINE_LOW = 22'sd16 <<< FRACTION;
    localparam logic signed [21:0] FINE_HIGH = 22'sd112 <<< FRACTION;
    localparam logic signed [21:0] FINE_MAX = (22'sd128 <<< FRACTION) - 22'sd1;
    localparam logic signed [21:0] HOP = 22'sd80 <<< FRACTION;
    localparam logic [1:0] SKIPPED_SAMPLES = 2'd2;

    logic [1:0]  mode;
    logic        bias_enable, ring_enable, inj_enable, out_enable, bb_invert;
    logic [4:0]  ratio;
    logic [9:0]  kp;
    logic [7:0]  ki, kbb_acquire, kbb_track;
    // The band search and the lock detector will read these. Until then
    // they are only stored and read back.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0]  window, bias_time;
    logic [3:0]  settle_threshold, span_threshold, loss_threshold, sign_threshold;
    logic        ratio_written, trim_invert;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [5:0]  manual_coarse;
    logic [6:0]  manual_fine;
    logic [5:0]  manual_trim;
    logic [2:0]  target;

    logic        error_valid;
    logic signed [15:0] phase_error;

    state_t      state;
    logic signed [15:0] integrator;
    logic [1:0]  skip;
    logic [1:0]  sign_changes;
    logic        last_bb;
    logic        range_error;

    logic        acquiring, tracking, slow;
    logic signed [10:0] error_clipped;
    logic signed [21:0] integral_step, proportional, integrator_sum;
    logic signed [21:0] integrator_next, fine_sum;
    logic [5:0]  coarse_next;
    logic        at_limit;
    logic [7:0]  kbb;

    ilcm_regs registers (
        .clk_ctrl, .rst_n, .addr, .wdata, .we, .rdata,
        .mode, .bias_en(bias_enable), .ring_en(ring_enable),
        .inj_en(inj_enable), .out_en(out_enable), .bb_invert, .trim_invert,
        .ratio, .ratio_written, .kp, .ki, .kbb_acquire, .kbb_track,
        .window, .bias_time, .settle_threshold, .span_threshold,
        .loss_threshold, .sign_threshold,
        .manual_coarse, .manual_fine, .manual_trim, .target,
        .coarse, .fine, .trim(trk_trim), .tdc, .state(state), .locked(1'b0),
        .range_error, .calibration_error(1'b0), .crossing_moved(1'b0),
        .phase_error(phase_error), .integrator(integrator), .zero_code(13'd0)
    );

    ilcm_phase phase (
        .clk_ctrl, .rst_n,
        .enable(mode == MODE_ACQUIRE || mode == MODE_TRACK),
        .ratio, .target, .tdc, .count, .error_valid,
        .error(phase_error)
    );

    assign acquiring = mode == MODE_ACQUIRE;
    assign tracking = mode == MODE_TRACK && inj_enable;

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

    // bb high means the ring is slow
    assign slow = bb ^ bb_invert;
    assign kbb = sign_changes == 2'd2 ? kbb_track : kbb_acquire;

    // integrate the phase error or the bang-bang sign
    always_comb begin
        integrator_sum = 22'(integrator);
        if (acquiring && error_valid)
            integrator_sum = 22'(integrator) + integral_step;
        else if (tracking && skip == 2'd0)
            integrator_sum = slow ? 22'(integrator) + 22'(kbb) : 22'(integrator) - 22'(kbb);
    end

    // hop one coarse band when the fine code leaves its middle range
    always_comb begin
        integrator_next = integrator_sum;
        coarse_next = coarse;
        at_limit = 1'b0;
        if (integrator_sum < FINE_LOW && coarse != 6'd0) begin
            integrator_next = integrator_sum + HOP;
            coarse_next = coarse - 6'd1;
        end else if (integrator_sum >= FINE_HIGH && coarse != 6'd63) begin
            integrator_next = integrator_sum - HOP;
            coarse_next = coarse + 6'd1;
        end
        if (integrator_next < 22'sd0) begin
            integrator_next = '0;
            at_limit = 1'b1;
        end else if (integrator_next > FINE_MAX) begin
            integrator_next = FINE_MAX;
            at_limit = 1'b1;
        end
    end

    // add the proportional path while acquiring
    always_comb begin
        fine_sum = integrator_next;
        if (acquiring && error_valid)
            fine_sum = integrator_next + proportional;
        if (fine_sum < 22'sd0)
            fine_sum = '0;
        else if (fine_sum > FINE_MAX)
            fine_sum = FINE_MAX;
    end

    always_ff @(negedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) begin
            state <= MANUAL;
            integrator <= 16'sd64 <<< FRACTION;
            coarse <= 6'd32;
            fine <= 7'd64;
            skip <= SKIPPED_SAMPLES;
            sign_changes <= 2'd0;
            last_bb <= 1'b0;
            range_error <= 1'b0;
        end else if (acquiring || mode == MODE_TRACK) begin
            integrator <= 16'(integrator_next);
            coarse <= coarse_next;
            fine <= 7'(fine_sum >>> FRACTION);
            if (at_limit)
                range_error <= 1'b1;
            if (!tracking) begin
                if (acquiring)
                    state <= ACQUIRE;
                else
                    state <= INJECT;
                skip <= SKIPPED_SAMPLES;
                sign_changes <= 2'd0;
            end else if (skip != 2'd0) begin
                // the first samples still carry the acquisition phase error
                state <= INJECT;
                skip <= skip - 2'd1;
            end else begin
                state <= TRACK;
                last_bb <= slow;
                if (slow != last_bb && sign_changes != 2'd2 && state == TRACK)
                    sign_changes <= sign_changes + 2'd1;
            end
        end else begin
            state <= MANUAL;
            integrator <= 16'($signed({1'b0, manual_fine})) <<< FRACTION;
            coarse <= manual_coarse;
            fine <= manual_fine;
            skip <= SKIPPED_SAMPLES;
            sign_changes <= 2'd0;
            range_error <= 1'b0;
        end
    end

    assign trk_trim = manual_trim;
    assign bias_en = bias_enable;
    assign ring_en = ring_enable;
    assign inj_en = inj_enable;
    assign out_en = out_enable;

endmodule
