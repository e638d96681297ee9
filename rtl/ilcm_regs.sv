// Register block of the clock multiplier logic

module ilcm_regs (
    input  logic        clk_ctrl,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic [1:0]  mode,
    output logic        bias_en,
    output logic        ring_en,
    output logic        inj_en,
    output logic        out_en,
    output logic        bb_invert,
    output logic        trim_invert,
    output logic        trim_track,
    output logic [4:0]  ratio,
    output logic        ratio_written,
    output logic [9:0]  kp,
    output logic [7:0]  ki,
    output logic [7:0]  kbb_acquire,
    output logic [7:0]  kbb_track,
    output logic [7:0]  window,
    output logic [7:0]  bias_time,
    output logic [3:0]  settle_threshold,
    output logic [3:0]  span_threshold,
    output logic [3:0]  loss_threshold,
    output logic [3:0]  sign_threshold,
    output logic [5:0]  manual_coarse,
    output logic [6:0]  manual_fine,
    output logic [5:0]  manual_trim,
    output logic [2:0]  target,

    input  logic [5:0]  coarse,
    input  logic [6:0]  fine,
    input  logic [5:0]  trim,
    input  logic [3:0]  tdc,
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        range_error,
    input  logic        calibration_error,
    input  logic        crossing_moved,
    input  logic [15:0] phase_error,
    input  logic [15:0] integrator,
    input  logic [12:0] zero_code
);

    // addresses
    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] RATIO = 4'h1;
    localparam logic [3:0] KP = 4'h2;
    localparam logic [3:0] KI = 4'h3;
    localparam logic [3:0] KBB = 4'h4;
    localparam logic [3:0] WINDOW = 4'h5;
    localparam logic [3:0] LOCK = 4'h6;
    localparam logic [3:0] COARSE = 4'h7;
    localparam logic [3:0] FINE = 4'h8;
    localparam logic [3:0] TRIM = 4'h9;
    localparam logic [3:0] TARGET = 4'hA;
    localparam logic [3:0] CODES = 4'hB;
    localparam logic [3:0] STATUS = 4'hC;
    localparam logic [3:0] ERROR = 4'hD;
    localparam logic [3:0] INTEGRATOR = 4'hE;
    localparam logic [3:0] ZERO = 4'hF;

    localparam logic [1:0] MODE_SEQUENCE = 2'd3;

    // The ratios of the specification. A write outside them is ignored, so
    // that the running clock and its lock are kept, and sets ratio_error
    // until the next valid write.
    localparam logic [15:0] RATIO_LOW = 16'd12;
    localparam logic [15:0] RATIO_HIGH = 16'd16;
    logic ratio_valid, ratio_error;
    assign ratio_valid = wdata >= RATIO_LOW && wdata <= RATIO_HIGH;

    // PI gains in 1/64 fine step per eighth of a ring cycle. One fine step
    // moves the ring phase by 0.035% x 16 x 8 = 0.0448 eighth per reference
    // cycle at N = 16. ki = 4 gives a natural frequency of
    // sqrt(4 x 0.0448 / 64) x 50 MHz / 2 pi = 0.42 MHz, which is a 1 MHz
    // closed-loop bandwidth at damping 1, and kp = 2 x 0.0529 x 64 / 0.0448 = 151.
    localparam logic [9:0] KP_RESET = 10'd151;
    localparam logic [7:0] KI_RESET = 8'd4;

    // BIAS time in units of four reference cycles. 75 gives 300 cycles
    // (6 us), the vbp settling time assumed until the bias bench measures it.
    localparam logic [7:0] BIAS_TIME_RESET = 8'd75;

    // write
    always_ff @(negedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) begin
            mode <= MODE_SEQUENCE;
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            inj_en <= 1'b0;
            out_en <= 1'b0;
            bb_invert <= 1'b0;
            trim_invert <= 1'b0;
            trim_track <= 1'b1;
            ratio <= 5'd16;
            ratio_written <= 1'b0;
            ratio_error <= 1'b0;
            kp <= KP_RESET;
            ki <= KI_RESET;
            kbb_acquire <= 8'd64;
            kbb_track <= 8'd16;
            window <= 8'd16;
            bias_time <= BIAS_TIME_RESET;
            settle_threshold <= 4'd1;
            span_threshold <= 4'd2;
            loss_threshold <= 4'd2;
            sign_threshold <= 4'd2;
            manual_coarse <= 6'd32;
            manual_fine <= 7'd64;
            manual_trim <= 6'd32;
            target <= 3'd0;
        end else begin
            ratio_written <= we && addr == RATIO && ratio_valid;
            if (we) begin
                case (addr)
                    CONTROL: {trim_track, trim_invert, bb_invert, out_en, inj_en, ring_en, bias_en, mode} <= wdata[8:0];
                    RATIO: begin
                        if (ratio_valid)
                            ratio <= wdata[4:0];
                        ratio_error <= !ratio_valid;
                    end
                    KP: kp <= wdata[9:0];
                    KI: ki <= wdata[7:0];
                    KBB: {kbb_track, kbb_acquire} <= wdata;
                    WINDOW: {bias_time, window} <= wdata;
                    LOCK: {sign_threshold, loss_threshold, span_threshold, settle_threshold} <= wdata;
                    COARSE: manual_coarse <= wdata[5:0];
                    FINE: manual_fine <= wdata[6:0];
                    TRIM: manual_trim <= wdata[5:0];
                    TARGET: target <= wdata[2:0];
                    default: ;
                endcase
            end
        end
    end

    // read
    always_comb begin
        case (addr)
            CONTROL: rdata = {7'd0, trim_track, trim_invert, bb_invert, out_en, inj_en, ring_en, bias_en, mode};
            RATIO: rdata = {11'd0, ratio};
            KP: rdata = {6'd0, kp};
            KI: rdata = {8'd0, ki};
            KBB: rdata = {kbb_track, kbb_acquire};
            WINDOW: rdata = {bias_time, window};
            LOCK: rdata = {sign_threshold, loss_threshold, span_threshold, settle_threshold};
            COARSE: rdata = {10'd0, manual_coarse};
            FINE: rdata = {9'd0, manual_fine};
            TRIM: rdata = {2'd0, trim, 2'd0, manual_trim};
            TARGET: rdata = {13'd0, target};
            CODES: rdata = {1'b0, fine, 2'd0, coarse};
            STATUS: rdata = {3'd0, ratio_error, crossing_moved, calibration_error, range_error, locked, tdc, state};
            ERROR: rdata = phase_error;
            INTEGRATOR: rdata = integrator;
            ZERO: rdata = {3'd0, zero_code};
            default: rdata = '0;
        endcase
    end

endmodule
