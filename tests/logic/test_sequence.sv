// Sequencer of ilcm_ctrl around a behavioural ring

module test_sequence;
    logic clk_ctrl = 1'b1, rst_n = 1'b0, bb = 1'b0, we = 1'b0;
    logic [3:0] tdc = 4'b0001, addr = 4'hC;
    logic [4:0] count = 5'd0;
    logic [15:0] wdata = 16'd0;
    wire [15:0] rdata;
    wire [5:0] coarse;
    wire [6:0] fine;
    wire [5:0] trk_trim;
    wire bias_en, ring_en, inj_en, out_en;
    integer passed = 0, failed = 0;

    localparam int MANUAL = 0, BIAS = 1, RING = 2, SEARCH = 3, ACQUIRE = 4,
                   INJECT = 5, CAL = 6, TRACK = 7, LOCKED = 8, FAIL = 9;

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

    task automatic check_within(input string name, input integer got, input integer low,
                                input integer high);
        if (got >= low && got <= high) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            $display("FAIL %s: %0d, expected %0d to %0d", name, got, low, high);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] value);
        @(posedge clk_ctrl);
        addr = address;
        wdata = value;
        we = 1'b1;
        @(negedge clk_ctrl);
        #1 we = 1'b0;
        addr = 4'hC;
    endtask

    task automatic read(input logic [3:0] address, output integer value);
        addr = address;
        #1 value = rdata;
        addr = 4'hC;
    endtask

    // Ring model: 464 MHz + 0.14 MHz per step of the combined code, the
    // logic's band step x coarse + fine, plus an offset for drift. Injection holds the phase at the crossing of
    // stage 1 nearest the ring phase, slot 0 or 4, and bb is inverted on the
    // one that is not right_crossing.
    real phase = 0.0, offset = 0.0, frequency;
    integer null_trim = 40, right_crossing = 0, trim_sign = 1;
    logic injection_works = 1'b1, injected = 1'b0, late_counts = 1'b1;
    integer edges = 0, eighths;
    real detune, position;
    integer crossing;

    function automatic real ring_frequency();
        return 464.0 + 0.14 * (dut.BAND_STEP * coarse + fine) + offset;
    endfunction

    task automatic drive(input integer value, input logic late);
        logic [3:0] johnson;
        for (int stage = 0; stage < 4; stage++)
            johnson[3 - stage] = ((value - stage) % 8 + 8) % 8 < 4;
        tdc = {johnson[0], ~johnson[1], johnson[2], ~johnson[3]};
        count = 5'((value >>> 3) + 3 + late);
    endtask

    always @(posedge clk_ctrl) begin
        #1;
        frequency = ring_en ? ring_frequency() : 0.0;
        if (inj_en && injection_works && ring_en) begin
            if (!injected) begin
                position = phase - 8.0 * $floor(phase / 8.0);
                crossing = position >= 2.0 && position < 6.0 ? 4 : 0;
                phase = phase - position + crossing + 0.5;
                if (crossing == 0 && position >= 4.0)
                    phase = phase + 8.0;
                injected = 1'b1;
            end
            phase = phase + 8.0 * dut.ratio;
        end else begin
            injected = 1'b0;
            phase = phase + 8.0 * frequency / 50.0;
        end
        eighths = $rtoi($floor(phase));
        drive(eighths, late_counts && edges % 5 == 3);
        detune = frequency - 50.0 * dut.ratio + 0.2 * trim_sign * (integer'(trk_trim) - null_trim);
        bb = inj_en && ((detune < 0.0) ^ (crossing != right_crossing));
        edges = edges + 1;
    end

    // history of the states
    integer seen = 0, cycle = 0, entered_ring = -1, entered_search = -1;
    integer search_low = 99, search_high = -1, acquire_band = -1;
    logic out_dropped = 1'b0, watch_out = 1'b0, zero_trial = 1'b0;
    integer left_out = 0;
    integer last_state = 0;
    always @(negedge clk_ctrl) begin
        #2;
        cycle = cycle + 1;
        seen = seen | (1 << dut.state);
        if (dut.state != last_state)
            $display("  cycle %0d state %0d coarse %0d fine %0d trim %0d", cycle, dut.state,
                     coarse, fine, trk_trim);
        if (dut.state == RING && last_state != RING)
            entered_ring = cycle;
        if (dut.state == SEARCH && last_state != SEARCH)
            entered_search = cycle;
        if (dut.state == SEARCH) begin
            if (integer'(coarse) < search_low) search_low = coarse;
            if (integer'(coarse) > search_high) search_high = coarse;
            if (dut.zero_trial) zero_trial = 1'b1;
        end
        if (dut.state == ACQUIRE && last_state == SEARCH)
            acquire_band = coarse;
        if (watch_out && !out_en)
            out_dropped = 1'b1;
        if (watch_out && dut.state == LOCKED && !inj_en)
            left_out = left_out + 1;
        last_state = dut.state;
    end

    task automatic cycles(input integer number);
        repeat (number) @(negedge clk_ctrl);
        #3;
    endtask

    task automatic wait_state(input integer state, input integer limit, output integer taken);
        taken = 0;
        while (dut.state != state && taken < limit) begin
            cycles(1);
            taken = taken + 1;
        end
        check($sformatf("state %0d reached within %0d cycles", state, limit), dut.state, state);
    endtask

    task automatic restart();
        rst_n = 1'b0;
        #5;
        seen = 0;
        search_low = 99;
        search_high = -1;
        acquire_band = -1;
        zero_trial = 1'b0;
        phase = 0.0;
        offset = 0.0;
        right_crossing = 0;
        null_trim = 40;
        trim_sign = 1;
        injection_works = 1'b1;
        @(posedge clk_ctrl);
        #2 rst_n = 1'b1;
    endtask

    initial begin
        integer value, taken, start_band, code;

        $display("full sequence from reset at N = 16");
        #25 rst_n = 1'b1;
        wait_state(LOCKED, 3000, taken);
        $display("locked after %0d cycles", cycle);
        check("BIAS lasts 300 cycles", entered_ring, 302);
        check("RING lasts 8 cycles", entered_search - entered_ring, 8);
        check("every state up to LOCKED", seen, 16'b1_1111_1111);
        check("search takes the band below", acquire_band, 35);
        check("outputs in LOCKED", {bias_en, ring_en, inj_en, out_en}, 4'b1111);
        read(4'hF, value);
        check_within("zero-detuning code", value, 2398, 2402);
        check_within("combined code", dut.BAND_STEP * coarse + fine, 2396, 2404);
        check_within("trim at the null", trk_trim, 39, 41);
        read(4'h9, value);
        check("trim read back", value[13:8], trk_trim);
        cycles(32);
        read(4'hC, value);
        check("lock flag", value[8], 1);
        check("no error or crossing move", value[11:9], 0);
        check("state read back", value[3:0], LOCKED);

        $display("drift of -20 MHz with band hops");
        start_band = coarse;
        watch_out = 1'b1;
        for (int step = 0; step < 2000; step++) begin
            offset = offset - 0.01;
            cycles(1);
        end
        cycles(64);
        watch_out = 1'b0;
        check("out_en held through band hops", out_dropped, 0);
        check_within("one pulse left out in 256 cycles", left_out, 7, 9);
        check("state after drift", dut.state, LOCKED);
        check_within("band moved up", coarse - start_band, 1, 3);
        check_within("code follows the drift", dut.BAND_STEP * coarse + fine, 2536, 2550);

        $display("loss of lock and search near the last band");
        start_band = coarse;
        search_low = 99;
        search_high = -1;
        injection_works = 1'b0;
        offset = offset + 3.0;
        wait_state(SEARCH, 40, taken);
        check("out_en off on loss", out_en, 0);
        check("inj_en off on loss", inj_en, 0);
        injection_works = 1'b1;
        wait_state(LOCKED, 1500, taken);
        check_within("search stays near the band", search_high - search_low, 0, 4);
        check_within("search from two below", start_band - search_low, 0, 2);

        $display("ratio write restarts the search");
        offset = 0.0;
        write(4'h1, 16'd15);
        cycles(1);
        check("SEARCH after the write", dut.state, SEARCH);
        check("out_en off after the write", out_en, 0);
        search_low = 99;
        search_high = -1;
        wait_state(LOCKED, 3000, taken);
        check("search takes the nearer band above", acquire_band, 30);
        check_within("code at N = 15", dut.BAND_STEP * coarse + fine, 2040, 2046);

        $display("wrong crossing of stage 1");
        restart();
        right_crossing = 4;
        write(4'h5, 16'h0110);
        wait_state(LOCKED, 3000, taken);
        read(4'hC, value);
        check("crossing moved", value[11], 1);
        check("decoded slot in lock", dut.phase.slot, 4);
        check("no calibration error", value[10], 0);

        $display("sampler null outside the trim range");
        restart();
        null_trim = 80;
        write(4'h5, 16'h0110);
        wait_state(FAIL, 3000, taken);
        read(4'hC, value);
        check("calibration error", value[10], 1);
        check("range error clear", value[9], 0);
        check("outputs in FAIL", {bias_en, ring_en, inj_en, out_en}, 4'b1100);
        cycles(20);
        check("FAIL holds", dut.state, FAIL);
        null_trim = 40;
        write(4'h1, 16'd16);
        cycles(1);
        read(4'hC, value);
        check("ratio write leaves FAIL", value[3:0], SEARCH);
        check("ratio write clears the errors", value[10:9], 0);
        wait_state(LOCKED, 3000, taken);

        // A ratio outside 12 to 16 is ignored, so the ring model is moved
        // instead: 400 MHz slow puts 800 MHz beyond band 63 (664 MHz at
        // codes 63 and 127), as a write of 24 did at 1200 MHz.
        $display("target beyond band 63");
        restart();
        offset = -400.0;
        write(4'h5, 16'h0110);
        wait_state(FAIL, 3000, taken);
        read(4'hC, value);
        check("range error high", value[9], 1);
        check("coarse at the top", coarse, 63);
        check("fine at the top", fine, 127);
        check("outputs in FAIL", {bias_en, ring_en, inj_en, out_en}, 4'b1100);

        // 350 MHz fast puts 800 MHz below band 0 (814 MHz at codes 0 and 0)
        $display("target below band 0, seventh trial");
        restart();
        offset = 350.0;
        write(4'h5, 16'h0110);
        wait_state(FAIL, 3000, taken);
        read(4'hC, value);
        check("band 0 measured", zero_trial, 1);
        check("range error low", value[9], 1);
        check("coarse at the bottom", coarse, 0);
        check("fine at the bottom", fine, 0);

        // 325 MHz fast puts 800 MHz in band 0 at fine 78.6
        $display("band 0 kept by the seventh trial");
        restart();
        offset = 325.0;
        write(4'h5, 16'h0110);
        wait_state(LOCKED, 3000, taken);
        check("band 0 measured", zero_trial, 1);
        check("band 0 chosen", acquire_band, 0);
        check_within("code at band 0", dut.BAND_STEP * coarse + fine, 76, 81);

        $display("fine code on its rail in ACQUIRE");
        restart();
        write(4'h5, 16'h0110);
        wait_state(ACQUIRE, 300, taken);
        offset = -10.0;
        wait_state(LOCKED, 3000, taken);
        check_within("band moved up", coarse, 36, 37);
        check_within("code past the first band", dut.BAND_STEP * coarse + fine, 2467, 2475);

        $display("ACQUIRE gives up after 500 cycles");
        restart();
        write(4'h5, 16'h0110);
        wait_state(ACQUIRE, 300, taken);
        taken = 0;
        while (dut.state == ACQUIRE && taken < 600) begin
            offset = (taken / 10) % 2 ? 3.0 : -3.0;
            cycles(1);
            taken = taken + 1;
        end
        check("cycles in ACQUIRE", taken, 500);
        check("back to SEARCH", dut.state, SEARCH);
        offset = 0.0;
        wait_state(LOCKED, 3000, taken);

        $display("sampler null below the starting trim");
        restart();
        null_trim = 20;
        write(4'h5, 16'h0110);
        wait_state(LOCKED, 3000, taken);
        check_within("trim at a low null", trk_trim, 19, 21);

        $display("trim stepped the other way");
        restart();
        trim_sign = -1;
        write(4'h0, 16'h0083);
        write(4'h5, 16'h0110);
        wait_state(LOCKED, 3000, taken);
        check_within("trim with trim_invert", trk_trim, 39, 41);
        read(4'hC, value);
        check("no calibration error", value[10], 0);

        $display("manual mode and back to the sequence");
        write(4'h7, 16'd20);
        write(4'h8, 16'd100);
        write(4'h9, 16'd5);
        write(4'h0, 16'h00A4);
        cycles(1);
        check("MANUAL state", dut.state, MANUAL);
        check("manual codes", {coarse, fine}, {6'd20, 7'd100});
        check("manual trim", trk_trim, 5);
        check("manual enables", {bias_en, ring_en, inj_en, out_en}, 4'b1001);
        write(4'h0, 16'h0083);
        cycles(1);
        check("sequence from BIAS", dut.state, BIAS);
        check("BIAS enables", {bias_en, ring_en, inj_en, out_en}, 4'b1000);
        wait_state(LOCKED, 3000, taken);
        check_within("trim from the manual start", trk_trim, 39, 41);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
