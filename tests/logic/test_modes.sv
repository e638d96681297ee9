// Manual and bench modes of ilcm_ctrl

module test_modes;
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
    integer phase = 0, slot, start, previous;

    ilcm_ctrl dut (.*);

    // reference edge at every multiple of 20 ns, logic edge 10 ns later
    always #10 clk_ctrl = ~clk_ctrl;

    task automatic check(input string name, input integer got, input integer want);
        if (got == want) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            $display("FAIL %s: %0d, expected %0d", name, got, want);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] value);
        @(posedge clk_ctrl);
        addr = address;
        wdata = value;
        we = 1'b1;
        @(negedge clk_ctrl);
        #1 we = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output integer value);
        addr = address;
        #1 value = rdata;
    endtask

    // Johnson code of a ring phase in eighths, with the count three ring
    // cycles on, or four when the capture comes late
    task automatic drive(input integer eighths, input logic late);
        logic [3:0] johnson;
        for (int stage = 0; stage < 4; stage++)
            johnson[3 - stage] = ((eighths - stage) % 8 + 8) % 8 < 4;
        tdc = {johnson[0], ~johnson[1], johnson[2], ~johnson[3]};
        count = 5'((eighths >>> 3) + 3 + late);
    endtask

    // free-running ring, sampled just after each reference edge
    logic running = 1'b0, late = 1'b0;
    integer step = 128, edges = 0;
    always @(posedge clk_ctrl) begin
        #1;
        if (running) begin
            drive(phase, late && edges % 5 == 3);
            phase = phase + step;
            edges = edges + 1;
        end
    end

    task automatic cycles(input integer number);
        repeat (number) @(negedge clk_ctrl);
        #1;
    endtask

    initial begin
        integer value;
        #25 rst_n = 1'b1;

        $display("reset values");
        check("enables", {bias_en, ring_en, inj_en, out_en}, 0);
        check("fine code", fine, 64);
        cycles(1);
        check("sequence starts", dut.state, 1);
        check("bias on", {bias_en, ring_en, inj_en, out_en}, 4'b1000);
        read(4'h1, value); check("ratio", value, 16);
        read(4'h2, value); check("kp", value, 151);
        read(4'h3, value); check("ki", value, 4);
        read(4'h4, value); check("kbb", value, 16'h1040);
        read(4'h7, value); check("manual coarse", value, 32);
        read(4'h8, value); check("manual fine", value, 64);
        read(4'h9, value); check("trim", value, 16'h2020);
        read(4'h0, value); check("mode and trim tracking", value, 16'h0103);

        read(4'h5, value); check("window and BIAS time", value, 16'h4B10);
        read(4'h6, value); check("lock thresholds", value, 16'h2221);
        read(4'hF, value); check("zero-detuning code", value, 0);

        $display("new fields");
        write(4'h6, 16'h4321);
        read(4'h6, value); check("lock thresholds written", value, 16'h4321);
        write(4'h5, 16'h9A20);
        read(4'h5, value); check("window written", value, 16'h9A20);
        write(4'h9, 16'hFFFF);
        read(4'h9, value); check("trim field", value[5:0], 63);
        write(4'h0, 16'hFFFF);
        read(4'h0, value); check("control field", value, 16'h01FF);
        write(4'h0, 16'h0000);

        $display("TDC decode");
        for (slot = 0; slot < 8; slot++) begin
            drive(slot, 1'b0);
            #1 check($sformatf("slot %0d", slot), dut.phase.slot, slot);
        end

        $display("manual codes");
        write(4'h7, 16'd20);
        write(4'h8, 16'd100);
        write(4'h9, 16'd3);
        write(4'h0, 16'b0101100);
        cycles(1);
        check("manual coarse out", coarse, 20);
        check("manual fine out", fine, 100);
        check("trim out", trk_trim, 3);
        check("enables out", {bias_en, ring_en, inj_en, out_en}, 4'b1101);

        $display("acquisition on an exact ring, with late counts");
        write(4'h8, 16'd64);
        phase = 0;
        running = 1'b1;
        cycles(2);
        write(4'h0, 16'b0001101);
        cycles(2);
        late = 1'b1;
        cycles(24);
        check("phase error", $signed(dut.phase_error), 0);
        check("fine held", fine, 64);

        $display("acquisition on a slow ring");
        step = 127;
        cycles(6);
        check("error grows", $signed(dut.phase_error) > 0, 1);
        check("fine rises", fine > 64, 1);

        $display("tracking");
        write(4'h0, 16'b0000000);
        write(4'h8, 16'd64);
        write(4'h0, 16'b0011110);
        bb = 1'b1;
        start = dut.integrator;
        cycles(2);
        check("first samples ignored", dut.integrator, start);
        cycles(1);
        check("one step up", dut.integrator, start + 64);
        bb = 1'b0;
        cycles(1);
        check("one step down", dut.integrator, start);
        bb = 1'b1;
        cycles(1);
        check("second change", dut.integrator, start + 64);
        previous = dut.integrator;
        cycles(1);
        check("quarter step", dut.integrator, previous + 16);

        $display("bb sign inverted");
        write(4'h0, 16'b1011110);
        previous = dut.integrator;
        cycles(1);
        check("inverted sign", dut.integrator, previous - 16);

        $display("band hop");
        write(4'h0, 16'b0000000);
        write(4'h7, 16'd10);
        write(4'h8, 16'd111);
        write(4'h0, 16'b0011110);
        cycles(2);
        bb = 1'b1;
        cycles(1);
        check("hop coarse", coarse, 11);
        check("hop fine", fine, 112 - dut.BAND_STEP);

        $display("range limit");
        write(4'h0, 16'b0000000);
        write(4'h7, 16'd63);
        write(4'h8, 16'd126);
        write(4'h0, 16'b0011110);
        cycles(6);
        check("fine clamped", fine, 127);
        check("coarse held", coarse, 63);
        read(4'hC, value);
        check("range error", value[9], 1);

        $display("reset");
        rst_n = 1'b0;
        #1;
        read(4'h0, value); check("control cleared", value, 16'h0103);
        read(4'h7, value); check("coarse reset", value, 32);
        check("fine reset", fine, 64);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
