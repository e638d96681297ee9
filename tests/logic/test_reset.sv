// Outputs of ilcm_ctrl after reset

module test_reset;
    logic clk_ctrl = 1'b1, rst_n = 1'b0, bb = 1'b0, we = 1'b0;
    logic [3:0] tdc = 4'b0001, addr = 4'h0;
    logic [4:0] count = 5'd0;
    logic [15:0] wdata = 16'd0;
    wire [15:0] rdata;
    wire [5:0] coarse;
    wire [6:0] fine;
    wire [5:0] trk_trim;
    wire bias_en, ring_en, inj_en, out_en;
    integer passed = 0, failed = 0;

    ilcm_ctrl dut (.*);

    always #10 clk_ctrl = ~clk_ctrl;

    // Fail on any X or Z bit of the outputs and of every register.
    task automatic check_known(input string when);
        logic [40:0] outputs;
        outputs = {coarse, fine, trk_trim, bias_en, ring_en, inj_en, out_en, rdata};
        if (^outputs === 1'bx) begin
            failed = failed + 1;
            $display("FAIL %s: outputs %b", when, outputs);
        end else begin
            passed = passed + 1;
        end
    endtask

    initial begin
        $display("outputs in reset");
        #15;
        check_known("in reset");

        $display("outputs after reset");
        #20 rst_n = 1'b1;
        repeat (3) @(negedge clk_ctrl);
        for (int address = 0; address < 16; address++) begin
            addr = 4'(address);
            #1 check_known($sformatf("address %0d", address));
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
