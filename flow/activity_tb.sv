// ----------------------------------------------------------------------------
// activity_tb.sv : routed logic on recorded bitstreams, for power
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module activity_tb;

    localparam real PERIOD    = 976.5625;   // fs2 = 1.024 MHz
    localparam real SETTLE    = 10.0;
    localparam int  MAX_TICKS = 16384;

    logic        clk1 = 1'b0;
    logic        clk2 = 1'b0;
    logic        rst_n = 1'b0;
    logic        v1 = 1'b0;
    logic        v2 = 1'b0;
    logic [7:0]  g_load;
    logic        g_load_en;
    wire  [11:0] y;
    wire  [7:0]  g;
    wire         cal;
    wire         cal_done;
    wire         ready;
    wire         dith;

    logic [1:0]  stream [MAX_TICKS];
    string       stream_file;
    string       vcd_file;
    string       words_file;
    string       sdf_file;
    int          words;
    int          ticks;
    int          window;
    int          code;
    int          load;
    int          unknown;
    int          y_changes;
    int          wrong_state;
    logic [11:0] y_last;
    realtime     fall_time = 0;
    realtime     y_delay = 0;

    antrate_dig dut (.*);

    // ------------------------------------------------------------ output delay
    // The latest change of Y after a fall of CLK2. It stays at zero when no
    // delay reached the netlist, which shows a timed run that was not.
    always @(negedge clk2) fall_time = $realtime;

    always @(y) begin
        if (rst_n && $realtime - fall_time < PERIOD / 2 && $realtime - fall_time > y_delay)
            y_delay = $realtime - fall_time;
    end

    // ------------------------------------------------------------ checks
    // Sampled just before each rising edge of CLK2, where every output has
    // settled from the falling edge. The reduction XOR stands in for
    // $isunknown, which Icarus 13 reports true on this concatenation when
    // every bit is known. Y goes to the word file for the comparison with
    // the combiner's words.
    task automatic check(int k);
        $fdisplay(words, "%0d %0d", k, $signed(y));
        if ((^{y, g, cal, cal_done, ready, dith}) === 1'bx) unknown++;
        if (y !== y_last) y_changes++;
        y_last = y;
        if (load ? (cal || !cal_done || g !== code[7:0]) : !cal) wrong_state++;
    endtask

    initial begin
        if (!$value$plusargs("stream=%s", stream_file)) $fatal(1, "no stream");
        if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "no vcd");
        if (!$value$plusargs("words=%s", words_file)) $fatal(1, "no word file");
        if (!$value$plusargs("ticks=%d", ticks)) $fatal(1, "no ticks");
        if (!$value$plusargs("window=%d", window)) $fatal(1, "no window");
        if (!$value$plusargs("load=%d", load)) $fatal(1, "no load");
        if (!$value$plusargs("code=%d", code)) $fatal(1, "no code");
        if (ticks > MAX_TICKS || window >= ticks) $fatal(1, "bad stretch");
        $readmemb(stream_file, stream, 0, ticks - 1);
        g_load    = code[7:0];
        g_load_en = load[0];
        words     = $fopen(words_file, "w");
        if (words == 0) $fatal(1, "cannot open %s", words_file);

        // routed delays at the power corner, when the run is timed
        if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);

        // ------------------------------------------------------------ ticks
        // CLK1 rises with every fourth rise of CLK2. RST_N is released a
        // quarter period after the first falling edge, away from both edges.
        for (int k = 0; k < ticks; k++) begin
            if (k >= window) check(k);
            if (k == window) begin
                $dumpfile(vcd_file);
                $dumpvars(2, dut);
            end
            clk2 = 1'b1;
            if (k % 4 == 0) clk1 = 1'b1;
            if (k % 4 == 2) clk1 = 1'b0;
            #(SETTLE) {v2, v1} = stream[k];
            #(PERIOD / 2 - SETTLE) clk2 = 1'b0;
            #(PERIOD / 4) if (k == 0) rst_n = 1'b1;
            #(PERIOD / 4);
        end

        // A last edge closes the window on a whole number of periods.
        clk2 = 1'b1;
        clk1 = 1'b1;
        #(SETTLE) $dumpflush;
        $fclose(words);

        $display("activity_tb window %0d ticks, unknown %0d, wrong_state %0d, y_changes %0d",
                 ticks - window, unknown, wrong_state, y_changes);
        $display("activity_tb y_delay_ns %0.4f", y_delay);
        if (unknown != 0 || wrong_state != 0 || y_changes == 0)
            $fatal(1, "activity_tb: the logic misbehaved in the window");
        $display("activity_tb done");
        $finish;
    end

endmodule
