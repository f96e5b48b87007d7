// ----------------------------------------------------------------------------
// rtl_reset.sv : unknown output bits after reset, in Icarus
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rtl_reset;

    localparam real T2 = 976.5625;
    localparam int  OUT_BITS = 24;

    logic        clk1 = 1'bx;
    logic        clk2 = 1'b0;
    logic        rst_n = 1'b0;
    logic        v1 = 1'bx;
    logic        v2 = 1'bx;
    logic [7:0]  g_load = 8'hxx;
    logic        g_load_en = 1'bx;
    logic [11:0] y;
    logic [7:0]  g;
    logic        cal;
    logic        cal_done;
    logic        ready;
    logic        dith;

    logic        clk1_on = 1'b0;
    int          rise = 0;
    int          unknown = 0;
    int          seed = 7;
    int          falls = 0;
    int          load_ready_falls = -1;
    int          cal_falls = -1;

    antrate_dig dut (.*);

    // ------------------------------------------------------------ clocks
    // CLK1 rises with every fourth rise of CLK2; it is unknown until the
    // first release.
    always begin
        #(T2 / 2) clk2 = 1'b1;
        if (clk1_on) begin
            if (rise % 4 == 0) clk1 = 1'b1;
            if (rise % 4 == 2) clk1 = 1'b0;
        end
        rise++;
        #(T2 / 2) clk2 = 1'b0;
    end

    // ------------------------------------------------------------ checks
    function automatic int count_unknown();
        logic [OUT_BITS-1:0] outputs;
        int count = 0;
        outputs = {y, g, cal, cal_done, ready, dith};
        for (int i = 0; i < OUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    // every register of the logic, one flag a register
    function automatic int count_unknown_state();
        int count = 0;
        count += $isunknown(dut.rst_sync);
        count += $isunknown(dut.v1_line);
        count += $isunknown(dut.v2_line);
        count += $isunknown(dut.y);
        count += $isunknown(dut.clk1_last);
        count += $isunknown(dut.cal);
        count += $isunknown(dut.tick);
        count += $isunknown(dut.cal_done);
        count += $isunknown(dut.ready);
        count += $isunknown(dut.ready_count);
        count += $isunknown(dut.lfsr);
        count += $isunknown(dut.accumulator);
        count += $isunknown(dut.y_int0);
        count += $isunknown(dut.y_int1);
        count += $isunknown(dut.y_int2);
        count += $isunknown(dut.d_int0);
        count += $isunknown(dut.d_int1);
        count += $isunknown(dut.y_decimated);
        count += $isunknown(dut.d_decimated);
        for (int s = 0; s < 4; s++) begin
            count += $isunknown(dut.y_comb[s]);
            count += $isunknown(dut.d_comb[s]);
        end
        return count;
    endfunction

    // the clock gates' latches have no reset and are known once CLK2 has been high
    function automatic int count_unknown_gate();
        return $isunknown(dut.gate.open) + $isunknown(dut.sample_gate.open)
             + $isunknown(dut.comb_gate.open);
    endfunction

    // ------------------------------------------------------------ sequence
    initial begin
        // inputs unknown while reset is held, defined at its release
        #3100 unknown += count_unknown() + count_unknown_state();
        {v1, v2, g_load, g_load_en} = {1'b1, 1'b0, 8'd99, 1'b1};
        clk1_on = 1'b1;
        #600 rst_n = 1'b1;
        repeat (3) @(negedge clk2);
        #10 unknown += count_unknown() + count_unknown_gate();

        // random bitstreams until READY, then a second reset with G_LOAD_EN low
        repeat (80) begin
            @(posedge clk2);
            #10 {v1, v2} = 2'($urandom(seed));
            @(negedge clk2);
            falls++;
            #10 unknown += count_unknown();
            if (ready === 1'b1 && load_ready_falls < 0) load_ready_falls = falls;
        end
        g_load_en = 1'b0;
        rst_n = 1'b0;
        #100 unknown += count_unknown();
        #2000 rst_n = 1'b1;
        repeat (12) @(negedge clk2);
        #10 unknown += count_unknown() + count_unknown_state() + count_unknown_gate();

        // random bitstreams through the wait, the filter, every update and
        // the closed clock gate
        falls = 0;
        repeat (16500) begin
            @(posedge clk2);
            #10 {v1, v2} = 2'($urandom(seed));
            @(negedge clk2);
            falls++;
            #10 unknown += count_unknown();
            if (cal_done === 1'b1 && cal_falls < 0) begin
                cal_falls = falls;
                unknown += count_unknown_state();
            end
        end
        unknown += count_unknown_state();

        $display("unknown_bits = %0d", unknown);
        $display("ready_falls_after_load = %0d", load_ready_falls);
        $display("cal_falls_after_second_release = %0d", cal_falls);
        $display("ready_after_calibration = %0d", ready);
        $display("cal_after_calibration = %0d", cal);
        $finish;
    end

endmodule
