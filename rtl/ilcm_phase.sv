// Phase detector of the acquisition loop

module ilcm_phase (
    input  logic               clk_ctrl,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [4:0]         ratio,
    input  logic [2:0]         target,
    input  logic [3:0]         tdc,
    input  logic [4:0]         count,
    output logic [7:0]         measured,
    output logic               error_valid,
    output logic signed [15:0] error
);

    logic [3:0]  johnson;
    logic [2:0]  slot;
    logic [2:0]  ones;
    logic [15:0] phase_q, step_q, reference_q;
    logic        started_q;
    logic [15:0] predicted;
    logic signed [7:0] offset;
    logic signed [8:0] nearest;
    logic [15:0] phase_d, reference_d;
    logic [2:0]  start_offset;
    logic [15:0] ratio_step;

    // Decode the Johnson code, u1 first. tdc[k-1] is high when stage k is low.
    assign johnson = {~tdc[0], tdc[1], ~tdc[2], tdc[3]};
    assign ones = 3'(johnson[0]) + 3'(johnson[1]) + 3'(johnson[2]) + 3'(johnson[3]);
    assign slot = johnson[3] ? ones - 3'd1 : 3'd7 - ones;
    assign measured = {count, slot};
    assign ratio_step = {8'd0, ratio, 3'd0};

    // pick the count, as captured or one either side, nearest the prediction
    assign predicted = phase_q + step_q;
    assign offset = $signed(measured - predicted[7:0]);
    always_comb begin
        if (offset > 8'sd4)
            nearest = 9'(offset) - 9'sd8;
        else if (offset < -8'sd4)
            nearest = 9'(offset) + 9'sd8;
        else
            nearest = 9'(offset);
    end

    // align the reference to the target slot on the first sample
    assign start_offset = target - slot;

    always_comb begin
        if (started_q) begin
            phase_d = predicted + 16'($signed(nearest));
            reference_d = reference_q + ratio_step;
        end else begin
            phase_d = {8'd0, measured};
            reference_d = phase_d + 16'($signed(start_offset));
        end
    end

    always_ff @(negedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) begin
            started_q <= 1'b0;
            phase_q <= '0;
            step_q <= '0;
            reference_q <= '0;
            error_valid <= 1'b0;
            error <= '0;
        end else if (!enable) begin
            started_q <= 1'b0;
            error_valid <= 1'b0;
            error <= '0;
        end else begin
            started_q <= 1'b1;
            phase_q <= phase_d;
            step_q <= started_q ? phase_d - phase_q : ratio_step;
            reference_q <= reference_d;
            error_valid <= 1'b1;
            error <= $signed(reference_d - phase_d);
        end
    end

endmodule
