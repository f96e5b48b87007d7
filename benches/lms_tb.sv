// ----------------------------------------------------------------------------
// lms_tb.sv : calibration of the logic on recorded bitstreams
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lms_tb;

    localparam int MAX_TICKS = 16384;
    localparam int SYNC_TICKS = 2;

    logic        clk2 = 1'b0;
    logic        rst_n = 1'b0;
    logic        v1 = 1'b0;
    logic        v2 = 1'b0;
    logic [7:0]  g_load;
    logic        g_load_en;
    logic [11:0] y;
    logic [7:0]  g;
    logic        cal;
    logic        cal_done;
    logic        dith;

    logic [1:0]  stream [MAX_TICKS];
    int          ticks;
    int          code;
    int          load_enable;
    int          out;

    antrate_dig dut (.*);

    always #488.28125 clk2 = ~clk2;

    initial begin
        if (!$value$plusargs("ticks=%d", ticks)) $fatal(1, "no ticks");
        if (!$value$plusargs("code=%d", code)) $fatal(1, "no code");
        if (!$value$plusargs("load=%d", load_enable)) $fatal(1, "no load");
        if (ticks > MAX_TICKS) $fatal(1, "more than %0d ticks", MAX_TICKS);
        $readmemb("stream.mem", stream);
        g_load = code[7:0];
        g_load_en = load_enable[0];
        out = $fopen("lms.txt", "w");

        // release between falling edges; tick 0 is the third fall after it
        #1000 rst_n = 1'b1;
        for (int k = -SYNC_TICKS; k < ticks; k++) begin
            @(posedge clk2);
            #10 {v2, v1} = (k < 0) ? 2'b00 : stream[k];
            @(negedge clk2);
            #10 if (k >= 0) $fdisplay(out, "%0d %0d %0d %0d", dith, cal, cal_done, g);
        end
        $fclose(out);
        $display("lms_tb done");
        $finish;
    end

endmodule
