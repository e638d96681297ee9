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

    logic [7:0]  sample_q;
    logic [3:0]  johnson;
    logic [2:0]  slot;
    logic [2:0]  ones;
    logic [15:0] predicted_q, step_q, gap_q;
    logic        started_q;
    logic signed [7:0] offset;
    logic signed [8:0] nearest;
    logic [15:0] near_wide, ahead, base;
    logic [2:0]  start_offset;
    logic [15:0] ratio_step;

    // Decode the Johnson code, u1 first. tdc[k-1] is high when stage k is low.
    assign johnson = {~tdc[0], tdc[1], ~tdc[2], tdc[3]};
    assign ones = 3'(johnson[0]) + 3'(johnson[1]) + 3'(johnson[2]) + 3'(johnson[3]);
    assign slot = johnson[3] ? ones - 3'd1 : 3'd7 - ones;
    assign measured = sample_q;
    assign ratio_step = {8'd0, ratio, 3'd0};

    // pick the count, as captured or one either side, nearest the prediction
    assign offset = $signed(measured - predicted_q[7:0]);
    always_comb begin
        if (offset > 8'sd4)
            nearest = 9'(offset) - 9'sd8;
        else if (offset < -8'sd4)
            nearest = 9'(offset) + 9'sd8;
        else
            nearest = 9'(offset);
    end
    assign near_wide = 16'($signed(nearest));

    // align the reference to the target slot on the first sample
    assign start_offset = target - measured[2:0];

    // The registers hold the prediction of the next phase and the reference
    // minus that prediction, so that only one adder follows the count choice.
    assign ahead = gap_q + ratio_step;
    assign base = ahead - step_q;

    // Register the TDC and the count first, so that only the slot decode
    // lies between the analog inputs and a flop.
    always_ff @(negedge clk_ctrl or negedge rst_n) begin
        if (!rst_n)
            sample_q <= '0;
        else
            sample_q <= {count, slot};
    end

    always_ff @(negedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) begin
            started_q <= 1'b0;
            predicted_q <= '0;
            step_q <= '0;
            gap_q <= '0;
            error_valid <= 1'b0;
            error <= '0;
        end else if (!enable) begin
            started_q <= 1'b0;
            error_valid <= 1'b0;
            error <= '0;
        end else if (!started_q) begin
            started_q <= 1'b1;
            predicted_q <= {8'd0, measured} + ratio_step;
            step_q <= ratio_step;
            gap_q <= 16'($signed(start_offset)) - ratio_step;
            error_valid <= 1'b1;
            error <= 16'($signed(start_offset));
        end else begin
            predicted_q <= predicted_q + step_q + (near_wide << 1);
            step_q <= step_q + near_wide;
            gap_q <= base - (near_wide << 1);
            error_valid <= 1'b1;
            error <= $signed(ahead - near_wide);
        end
    end

endmodule
