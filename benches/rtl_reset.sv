// ----------------------------------------------------------------------------
// rtl_reset.sv : unknown output bits after reset, in Icarus
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rtl_reset;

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
    logic        dith;

    int unknown = 0;
    int seed = 7;

    antrate_dig dut (.*);

    always #488.28125 clk2 = ~clk2;

    function automatic int count_unknown();
        logic [22:0] outputs;
        int count = 0;
        outputs = {y, g, cal, cal_done, dith};
        for (int i = 0; i < 23; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    // calibration state, one flag a register
    function automatic int count_unknown_state();
        int count = 0;
        count += $isunknown(dut.tick);
        count += $isunknown(dut.windows);
        count += $isunknown(dut.lfsr);
        count += $isunknown(dut.accumulator);
        for (int s = 0; s < 3; s++) begin
            count += $isunknown(dut.y_int[s]);
            count += $isunknown(dut.d_int[s]);
        end
        for (int s = 0; s < 4; s++) begin
            count += $isunknown(dut.y_comb[s]);
            count += $isunknown(dut.d_comb[s]);
        end
        return count;
    endfunction

    initial begin
        // inputs unknown while reset is held, defined at its release
        #3000 unknown += count_unknown() + count_unknown_state();
        {v1, v2, g_load, g_load_en} = {1'b1, 1'b0, 8'd99, 1'b1};
        #700 rst_n = 1'b1;
        repeat (2) @(posedge clk2);
        unknown += count_unknown();

        // random bitstreams, then a second reset with G_LOAD_EN low
        repeat (40) begin
            @(posedge clk2);
            {v1, v2} = 2'($urandom(seed));
        end
        unknown += count_unknown();
        g_load_en = 1'b0;
        rst_n = 1'b0;
        #100 unknown += count_unknown();
        #2000 rst_n = 1'b1;
        repeat (12) @(posedge clk2);
        unknown += count_unknown() + count_unknown_state();

        // random bitstreams through the wait, the filter and the first updates
        repeat (700) begin
            @(posedge clk2);
            {v1, v2} = 2'($urandom(seed));
            unknown += count_unknown();
        end
        unknown += count_unknown_state();

        $display("unknown_bits = %0d", unknown);
        $display("cal_after_second_release = %0d", cal);
        $finish;
    end

endmodule
