// ----------------------------------------------------------------------------
// lms_tb.sv : calibration of the logic on recorded bitstreams
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lms_tb;

    localparam int  MAX_TICKS = 16640;
    localparam real T2        = 976.5625;

    logic        clk1 = 1'b0;
    logic        clk2 = 1'b0;
    logic        rst_n = 1'b0;
    logic        v1 = 1'b0;
    logic        v2 = 1'b0;
    logic [7:0]  g_load = '0;
    logic        g_load_en = 1'b0;
    logic [11:0] y;
    logic [7:0]  g;
    logic        cal;
    logic        cal_done;
    logic        ready;
    logic        dith;

    logic [1:0]  stream [MAX_TICKS];
    string       list;
    string       folder;
    int          runs;
    int          fields;
    int          ticks;
    int          code;
    int          load_enable;
    int          release_fall;
    int          out;

    antrate_dig dut (.*);

    // One line of the run list a run: folder, ticks, code, load, release.
    // RST_N falls between runs, which clears every register of the logic.
    //
    // Fall k of CLK2 follows its rise k by half a period. CLK1 rises with
    // every fourth rise, so fall 4n is the first of fs1 cycle n. The bits
    // for fall k change at rise k, and RST_N rises at the rise before the
    // fall it is released ahead of; nothing in the logic samples on a rise.
    // The outputs are logged at the end of the fall's time step.
    initial begin
        if (!$value$plusargs("runs=%s", list)) $fatal(1, "no run list");
        runs = $fopen(list, "r");
        if (runs == 0) $fatal(1, "cannot open %s", list);

        while (!$feof(runs)) begin
            fields = $fscanf(runs, "%s %d %d %d %d\n", folder, ticks, code, load_enable,
                             release_fall);
            if (fields != 5) break;
            if (ticks > MAX_TICKS) $fatal(1, "more than %0d ticks", MAX_TICKS);

            // reset between runs
            rst_n = 1'b0;
            clk1 = 1'b0;
            g_load = code[7:0];
            g_load_en = load_enable[0];
            $readmemb({folder, "/stream.mem"}, stream, 0, ticks - 1);
            out = $fopen({folder, "/lms.txt"}, "w");

            #(T2 / 4);
            for (int k = 0; k < ticks; k++) begin
                clk2 = 1'b1;
                if (k % 4 == 0) clk1 = 1'b1;
                if (k % 4 == 2) clk1 = 1'b0;
                {v2, v1} = stream[k];
                if (k == release_fall) rst_n = 1'b1;
                #(T2 / 2) clk2 = 1'b0;
                $fstrobe(out, "%0d %0d %0d %0d %0d", dith, cal, cal_done, ready, g);
                #(T2 / 2);
            end
            $fclose(out);
            $display("lms_tb run %s", folder);
        end
        $fclose(runs);
        $display("lms_tb done");
        $finish;
    end

endmodule
