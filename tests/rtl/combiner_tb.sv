// ----------------------------------------------------------------------------
// combiner_tb.sv : logic against vectors from the Python combiner
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module combiner_tb;

    localparam int MAX_TICKS = 4096;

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
        $readmemb("stream.mem", stream);
        g_load = code[7:0];
        g_load_en = load_enable[0];
        out = $fopen("words.txt", "w");

        // release between falling edges, as the bench's reset does
        #1000 rst_n = 1'b1;

        // inputs change after each rising edge, the logic samples on the fall
        for (int k = 0; k < ticks; k++) begin
            @(posedge clk2);
            #10 {v2, v1} = stream[k];
            @(negedge clk2);
            #10 $fdisplay(out, "%0d %0d %0d %0d", $signed(y), g, cal, cal_done);
        end
        $fclose(out);
        $finish;
    end

endmodule
