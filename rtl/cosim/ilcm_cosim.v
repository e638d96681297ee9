// Co-simulation wrapper of ilcm_ctrl

module ilcm_cosim (
    input  logic [11:0] in_vec,
    output logic [22:0] out_vec
);

    logic        clk_ctrl, rst_n, bb;
    logic [3:0]  tdc;
    logic [4:0]  count;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic [5:0]  coarse;
    logic [6:0]  fine;
    logic [5:0]  trk_trim;
    logic        bias_en, ring_en, inj_en, out_en;

    logic [22:0] invert;
    logic [22:0] start_word;
    integer      start;
    logic        trace;
    integer      cycle;
    integer      write_cycle;
    logic [3:0]  write_address;
    logic [15:0] write_value;
    logic [3:0]  read_address;
    integer      value;

    assign {clk_ctrl, rst_n, tdc, count, bb} = in_vec;

    ilcm_ctrl logic_top (
        .clk_ctrl, .rst_n, .tdc, .count, .bb,
        .addr, .wdata, .we, .rdata,
        .coarse, .fine, .trk_trim, .bias_en, .ring_en, .inj_en, .out_en
    );

    // XSPICE holds every d_cosim output low through the operating point, so
    // the deck inverts the bridges of the bits that start high and the
    // wrapper flips the same bits back.
    assign out_vec = {coarse, fine, trk_trim, bias_en, ring_en, inj_en, out_en} ^ invert;

    // preload the registers from plusargs
    initial begin
        invert = '0;
        trace = 1'b0;
        cycle = 0;
        write_cycle = -1;
        write_address = '0;
        write_value = '0;
        read_address = 4'hC;
        addr = '0;
        wdata = '0;
        we = 1'b0;
        if ($value$plusargs("ilcm_invert=%d", value))
            invert = value[22:0];
        if ($test$plusargs("ilcm_trace"))
            trace = 1'b1;
        if ($value$plusargs("ilcm_write_cycle=%d", value))
            write_cycle = value;
        if ($value$plusargs("ilcm_write_address=%d", value))
            write_address = value[3:0];
        if ($value$plusargs("ilcm_write_value=%d", value))
            write_value = value[15:0];
        if ($value$plusargs("ilcm_read_address=%d", value))
            read_address = value[3:0];
        if ($test$plusargs("ilcm_preset")) begin
            start = 2;
            if ($value$plusargs("ilcm_start=%d", value))
                start = value;
            logic_top.registers.mode = 2'd2;
            logic_top.registers.bias_en = 1'b1;
            logic_top.registers.ring_en = 1'b1;
            logic_top.registers.inj_en = 1'b1;
            logic_top.registers.out_en = 1'b1;
            logic_top.registers.bb_invert = 1'b0;
            logic_top.registers.trim_invert = 1'b0;
            logic_top.registers.trim_track = 1'b1;
            logic_top.registers.ratio = 5'd16;
            logic_top.registers.ratio_written = 1'b0;
            logic_top.registers.kp = 10'd151;
            logic_top.registers.ki = 8'd4;
            logic_top.registers.kbb_acquire = 8'd64;
            logic_top.registers.kbb_track = 8'd16;
            logic_top.registers.window = 8'd16;
            logic_top.registers.bias_time = 8'd75;
            logic_top.registers.settle_threshold = 4'd1;
            logic_top.registers.span_threshold = 4'd2;
            logic_top.registers.loss_threshold = 4'd2;
            logic_top.registers.sign_threshold = 4'd2;
            logic_top.registers.manual_coarse = 6'd32;
            logic_top.registers.manual_fine = 7'd64;
            logic_top.registers.manual_trim = 6'd32;
            logic_top.registers.target = 3'd0;
            if (start == 0) begin
                logic_top.registers.mode = 2'd3;
                {logic_top.registers.out_en, logic_top.registers.inj_en,
                 logic_top.registers.ring_en, logic_top.registers.bias_en} = 4'd0;
            end
            if ($value$plusargs("ilcm_mode=%d", value) && start == 2)
                logic_top.registers.mode = value[1:0];
            if ($value$plusargs("ilcm_enables=%d", value) && start == 2)
                {logic_top.registers.out_en, logic_top.registers.inj_en,
                 logic_top.registers.ring_en, logic_top.registers.bias_en} = value[3:0];
            if ($value$plusargs("ilcm_bb_invert=%d", value))
                logic_top.registers.bb_invert = value[0];
            if ($value$plusargs("ilcm_trim_invert=%d", value))
                logic_top.registers.trim_invert = value[0];
            if ($value$plusargs("ilcm_trim_track=%d", value))
                logic_top.registers.trim_track = value[0];
            if ($value$plusargs("ilcm_ratio=%d", value))
                logic_top.registers.ratio = value[4:0];
            if ($value$plusargs("ilcm_kp=%d", value))
                logic_top.registers.kp = value[9:0];
            if ($value$plusargs("ilcm_ki=%d", value))
                logic_top.registers.ki = value[7:0];
            if ($value$plusargs("ilcm_kbb_acquire=%d", value))
                logic_top.registers.kbb_acquire = value[7:0];
            if ($value$plusargs("ilcm_kbb_track=%d", value))
                logic_top.registers.kbb_track = value[7:0];
            if ($value$plusargs("ilcm_window=%d", value))
                logic_top.registers.window = value[7:0];
            if ($value$plusargs("ilcm_bias_time=%d", value))
                logic_top.registers.bias_time = value[7:0];
            if ($value$plusargs("ilcm_coarse=%d", value))
                logic_top.registers.manual_coarse = value[5:0];
            if ($value$plusargs("ilcm_fine=%d", value))
                logic_top.registers.manual_fine = value[6:0];
            if ($value$plusargs("ilcm_trim=%d", value))
                logic_top.registers.manual_trim = value[5:0];
            if ($value$plusargs("ilcm_target=%d", value))
                logic_top.registers.target = value[2:0];

            // start the loop state where the manual codes leave it
            logic_top.state = logic_top.MANUAL;
            logic_top.sequence_active = 1'b0;
            logic_top.coarse = logic_top.registers.manual_coarse;
            logic_top.fine = logic_top.registers.manual_fine;
            logic_top.trim = logic_top.registers.manual_trim;
            logic_top.integrator = 16'({9'd0, logic_top.registers.manual_fine}) <<< 6;
            {logic_top.bias_en, logic_top.ring_en, logic_top.inj_en, logic_top.out_en} =
                {logic_top.registers.bias_en, logic_top.registers.ring_en,
                 logic_top.registers.inj_en, logic_top.registers.out_en};
            logic_top.skip = 2'd0;
            logic_top.sign_changes = 2'd0;
            logic_top.last_bb = 1'b0;
            logic_top.bb_valid = 1'b0;
            logic_top.range_error = 1'b0;
            logic_top.calibration_error = 1'b0;
            logic_top.locked = 1'b0;
            logic_top.timer = '0;
            if ($value$plusargs("ilcm_skip=%d", value))
                logic_top.skip = value[1:0];
            if ($value$plusargs("ilcm_sign_changes=%d", value))
                logic_top.sign_changes = value[1:0];

            // CAL at the given codes, which become the zero-detuning code
            if (start == 1) begin
                logic_top.registers.mode = 2'd3;
                logic_top.sequence_active = 1'b1;
                logic_top.state = logic_top.CAL;
                logic_top.zero_code = 13'(logic_top.BAND_STEP * logic_top.coarse + logic_top.fine);
                {logic_top.bias_en, logic_top.ring_en, logic_top.inj_en, logic_top.out_en} = 4'b1110;
                logic_top.skip = 2'd2;
                logic_top.cal_changes = '0;
                logic_top.cal_sum = '0;
                logic_top.trim_end_count = '0;
                if ($value$plusargs("ilcm_skip=%d", value))
                    logic_top.skip = value[1:0];
            end
        end

        // the deck's bridge polarity must match the starting outputs
        start_word = {logic_top.coarse, logic_top.fine, logic_top.trim, logic_top.bias_en,
                      logic_top.ring_en, logic_top.inj_en, logic_top.out_en};
        if (start_word != invert)
            $display("error: ilcm_cosim starts with outputs %0d but ilcm_invert is %0d",
                     start_word, invert);
    end

    // Drive the register write from the rising edge, half a cycle ahead of
    // falling edge number write_cycle, counted from 1 as in the trace.
    always @(posedge clk_ctrl) begin
        we <= cycle + 1 == write_cycle;
        addr <= cycle + 1 == write_cycle ? write_address : read_address;
        wdata <= write_value;
    end

    // trace each falling edge after its update, the first being cycle 1
    always @(negedge clk_ctrl) begin
        cycle <= cycle + 1;
        if (trace)
            $strobe("ilcm_trace cycle %0d state %0d coarse %0d fine %0d integrator %0d trim %0d bb %0d slot %0d count %0d phase_error %0d lock %0d calibration_error %0d rdata %h",
                    cycle, logic_top.state, coarse, fine, logic_top.integrator, trk_trim, bb,
                    logic_top.phase.slot, count, logic_top.phase_error, logic_top.locked,
                    logic_top.calibration_error, rdata);
    end

endmodule
