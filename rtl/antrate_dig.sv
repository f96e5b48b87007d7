// ----------------------------------------------------------------------------
// antrate_dig.sv : cancellation logic, g register and calibration
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ============================================================================
// Clock gate
// ============================================================================
// The library's latch-based gate holds the enable while its own clock is
// high, so a change of the enable after the clock's rise cannot cut a pulse
// short.
module antrate_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic open;

    always_latch begin
        if (!clk) open = enable;
    end

    assign gated = clk & open;
`endif

endmodule


// ============================================================================
// Logic
// ============================================================================
module antrate_dig #(
    parameter int GMIN_Q7  = 218,   // g = (GMIN_Q7 + code) / 128
    parameter int DELAY_V1 = 6,     // fs2 samples that align v1 with the stage-2 reads
    parameter int W        = 12
) (
    input  logic         clk1,
    input  logic         clk2,
    input  logic         rst_n,
    input  logic         v1,
    input  logic         v2,
    input  logic [7:0]   g_load,
    input  logic         g_load_en,
    output logic [W-1:0] y,
    output logic [7:0]   g,
    output logic         cal,
    output logic         cal_done,
    output logic         ready,
    output logic         dith
);

    // ------------------------------------------------------------ constants
    localparam int TB           = 14;       // tick count
    localparam int DEC_BITS     = 7;        // 128 ticks a decimated sample
    localparam int WAIT_WINDOWS = 2;        // 64 fs1 cycles of loop recovery
    localparam int FIRST_UPDATE = WAIT_WINDOWS + 5;     // one window to fill, four to prime
    // The filter widths hold four times the largest first difference of
    // the model's calibration runs (2^22 in y, 2^15 in d). The dropped low
    // bits add far less than the stage-2 noise in the differences.
    localparam int YB           = 25;       // y path, from word / 2
    localparam int Y_DROP       = 6;
    localparam int Y_COMB_DROP  = 11;
    localparam int DB           = 18;       // d path, from the sum of four v2 bits
    localparam int D_DROP       = 1;
    localparam int D_COMB_DROP  = 3;
    localparam int AB           = 10;       // code in quarters, plus half a code
    localparam logic [AB-1:0] ACC_MIN   = AB'(2);
    localparam logic [AB-1:0] ACC_MAX   = AB'(1022);
    localparam logic [AB-1:0] ACC_START = {8'd128, 2'b10};
    localparam logic [14:0]   LFSR_SEED = 15'h2B6D;
    localparam int READY_CYCLES = 16;

    localparam int YC = YB - Y_COMB_DROP;
    localparam int DC = DB - D_COMB_DROP;

    // ------------------------------------------------------------ reset
    // Two-stage synchroniser on the release only, so the first logic edge
    // after RST_N rises sees a clean reset.
    logic [1:0] rst_sync;       // release synchroniser
    logic       rst_n_int;

    always_ff @(negedge clk2 or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_n_int = rst_sync[1];

    // ------------------------------------------------------------ bitstreams
    logic [DELAY_V1:0] v1_line;     // v1 delay line
    logic [4:0]        v2_line;     // v2 delay line

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int) begin
            v1_line <= '0;
            v2_line <= '0;
        end else begin
            v1_line <= {v1_line[DELAY_V1-1:0], v1};
            v2_line <= {v2_line[3:0], v2};
        end
    end

    // ------------------------------------------------------------ combiner
    // y * 128 = 128 v1(k-D) + (GMIN_Q7 + code) (v2(k) - v2(k-4)), bits as +-1.
    // v2_line[0] holds v2(k) and v2_line[4] v2(k-4); v1_line holds v1(k)
    // in bit 0, so v1(k-D) sits in bit D.
    logic signed [W-1:0] v1_term;
    logic signed [W-1:0] g_term;
    logic signed [W-1:0] word;
    logic signed [9:0]   g_q7;
    logic                v2_now;
    logic                v2_then;

    assign g_q7    = 10'(GMIN_Q7) + {2'b00, g};
    assign v1_term = v1_line[DELAY_V1] ? W'(128) : -W'(128);
    assign v2_now  = v2_line[0];
    assign v2_then = v2_line[4];
    assign g_term  = (v2_now == v2_then) ? '0
                   : v2_now ? (W'(g_q7) <<< 1)
                   : -(W'(g_q7) <<< 1);
    assign word    = v1_term + g_term;

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int) y <= '0;
        else            y <= word;
    end

    // ------------------------------------------------------------ frame edge
    // CLK1 rises with every fourth rise of CLK2 and is sampled on the falls,
    // so it is high at the first two falls of an fs1 cycle and low at the
    // last two. Seeing it high after low marks the first fall of a cycle.
    // The last sample resets high so that no frame edge is seen before a
    // real low sample.
    logic clk1_last;            // CLK1 at the fall before
    logic frame_start;

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int) clk1_last <= 1'b1;
        else            clk1_last <= clk1;
    end

    assign frame_start = clk1 && !clk1_last;

    // ------------------------------------------------------------ clock gates
    // Every calibration register runs on cal_clock, which stops once
    // CAL_DONE is high. The decimated samples and the comb samples change
    // only at window boundaries, so two gates behind the first clock them
    // there alone.
    logic cal_clock;
    logic sample_clock;
    logic comb_clock;
    logic sample_edge;
    logic boundary;

    // The first gate runs on the inverted CLK2, so that its pulses rise at
    // the falls of CLK2. The inverter sits here rather than in a generate
    // block of the gate, because a dotted cell name in the flattened
    // netlist cannot be matched by Icarus's SDF annotator.
    logic clk2_inverted;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkinv_1 clk2_invert (.A(clk2), .Y(clk2_inverted));
`else
    assign clk2_inverted = ~clk2;
`endif

    antrate_clock_gate gate (
        .clk    (clk2_inverted),
        .enable (!cal_done),
        .gated  (cal_clock)
    );

    antrate_clock_gate sample_gate (
        .clk    (cal_clock),
        .enable (sample_edge),
        .gated  (sample_clock)
    );

    antrate_clock_gate comb_gate (
        .clk    (cal_clock),
        .enable (boundary),
        .gated  (comb_clock)
    );

    // ------------------------------------------------------------ sequencer
    // Tick 0 is the first frame edge after the release with G_LOAD_EN low.
    // The tick count runs only while calibrating and paces the dither, the
    // wait and the filter; windows are its top bits.
    logic          waiting;
    logic          start;
    logic          running;
    logic [TB-1:0] tick;        // falls since tick 0
    logic [TB-DEC_BITS-1:0] window;
    logic          step_dither;
    logic          filter_on;
    logic          update;
    logic          last_update;
    logic          load;

    assign waiting     = !cal && !cal_done;
    assign load        = waiting && g_load_en;
    assign start       = waiting && !g_load_en && frame_start;
    assign running     = cal || start;
    assign window      = tick[TB-1:DEC_BITS];
    assign step_dither = running && (tick[1:0] == 2'b00);
    assign filter_on   = cal && (window >= WAIT_WINDOWS);
    assign sample_edge = filter_on && (&tick[DEC_BITS-1:0]);
    assign boundary    = filter_on && (window > WAIT_WINDOWS) && (tick[DEC_BITS-1:0] == '0);
    assign update      = boundary && (window >= FIRST_UPDATE);
    assign last_update = boundary && (&window);

    always_ff @(posedge cal_clock or negedge rst_n_int) begin
        if (!rst_n_int) begin
            cal  <= 1'b0;
            tick <= '0;
        end else begin
            if (start)       cal <= 1'b1;
            if (last_update) cal <= 1'b0;
            if (running)     tick <= tick + 1'b1;
        end
    end

    // ------------------------------------------------------------ done and ready
    // READY rises with CAL_DONE after a calibration, and at the sixteenth
    // frame edge after CAL_DONE when the code is loaded.
    logic [3:0] ready_count;    // frame edges since a load

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int) begin
            cal_done    <= 1'b0;
            ready       <= 1'b0;
            ready_count <= '0;
        end else begin
            if (load || last_update) cal_done <= 1'b1;
            if (last_update) ready <= 1'b1;
            if (cal_done && !ready && frame_start) begin
                ready_count <= ready_count + 1'b1;
                if (ready_count == 4'(READY_CYCLES - 1)) ready <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------ dither
    // x^15 + x^14 + 1, one step an fs1 cycle. DITH changes only on a falling
    // edge of CLK2, so it is settled at cmp1's strobe; it rests at the seed's
    // bit (low) outside CAL.
    logic [14:0] lfsr;          // dither sequence

    always_ff @(posedge cal_clock or negedge rst_n_int) begin
        if (!rst_n_int)       lfsr <= LFSR_SEED;
        else if (last_update) lfsr <= LFSR_SEED;
        else if (step_dither) lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    assign dith = lfsr[14];

    // ------------------------------------------------------------ decimator
    // sinc3 of word / 2 and of (v2(k) - v2(k-4)) / 2 over 128 ticks, then a
    // first difference, each integrator fed by the old value of the one
    // before. The sums wrap, which the combs undo because every width holds
    // the first difference. The d path starts from its first integral, the
    // sum of v2(k-1) .. v2(k-4) / 2, whose constant offset the combs remove.
    logic signed [YB-1:0]        y_int0;    // y integrators
    logic signed [YB-1:0]        y_int1;
    logic signed [YB-Y_DROP-1:0] y_int2;
    logic signed [DB-1:0]        d_int0;    // d integrators
    logic signed [DB-D_DROP-1:0] d_int1;
    logic signed [YB-Y_DROP-1:0] y_int2_next;
    logic signed [DB-D_DROP-1:0] d_int1_next;
    logic signed [YC-1:0]        y_decimated;   // y sample at the boundary
    logic signed [DC-1:0]        d_decimated;   // d sample at the boundary
    logic signed [YC-1:0]        y_comb [4];    // y comb samples
    logic signed [DC-1:0]        d_comb [4];    // d comb samples
    logic signed [YC-1:0]        y_diff [5];
    logic signed [DC-1:0]        d_diff [5];
    logic signed [2:0]           v2_sum;

    assign v2_sum      = 3'(v2_line[1]) + 3'(v2_line[2]) + 3'(v2_line[3]) + 3'(v2_line[4]) - 3'sd2;
    assign y_int2_next = y_int2 + y_int1[YB-1:Y_DROP];
    assign d_int1_next = d_int1 + d_int0[DB-1:D_DROP];

    always_comb begin
        y_diff[0] = y_decimated;
        d_diff[0] = d_decimated;
        for (int s = 0; s < 4; s++) begin
            y_diff[s+1] = y_diff[s] - y_comb[s];
            d_diff[s+1] = d_diff[s] - d_comb[s];
        end
    end

    // The integrator inputs are held at zero outside the filter run, so that
    // the adders stay still while converting.
    logic signed [YB-1:0] y_in;
    logic signed [DB-1:0] d_in;

    assign y_in = filter_on ? YB'(word >>> 1) : '0;
    assign d_in = filter_on ? DB'(v2_sum) : '0;

    always_ff @(posedge cal_clock or negedge rst_n_int) begin
        if (!rst_n_int) begin
            y_int0 <= '0;
            y_int1 <= '0;
            y_int2 <= '0;
            d_int0 <= '0;
            d_int1 <= '0;
        end else if (filter_on) begin
            y_int0 <= y_int0 + y_in;
            y_int1 <= y_int1 + y_int0;
            y_int2 <= y_int2_next;
            d_int0 <= d_int0 + d_in;
            d_int1 <= d_int1_next;
        end
    end

    // The samples are taken from the integrators' next values one tick
    // ahead of the boundary. The combs and the update then see the same
    // integrals as before, and the subtractor chains stay still
    // between boundaries instead of rippling every tick.
    always_ff @(posedge sample_clock or negedge rst_n_int) begin
        if (!rst_n_int) begin
            y_decimated <= '0;
            d_decimated <= '0;
        end else begin
            y_decimated <= y_int2_next[YB-Y_DROP-1:Y_COMB_DROP-Y_DROP];
            d_decimated <= d_int1_next[DB-D_DROP-1:D_COMB_DROP-D_DROP];
        end
    end

    always_ff @(posedge comb_clock or negedge rst_n_int) begin
        if (!rst_n_int) begin
            for (int s = 0; s < 4; s++) begin
                y_comb[s] <= '0;
                d_comb[s] <= '0;
            end
        end else begin
            for (int s = 0; s < 4; s++) begin
                y_comb[s] <= y_diff[s];
                d_comb[s] <= d_diff[s];
            end
        end
    end

    // ------------------------------------------------------------ LMS
    // Sign-sign on the first differences: the code falls when they agree.
    // The step shrinks from 8 codes to a quarter code over six gears, and
    // the accumulator saturates at both ends of the code range. It carries
    // half a code, so the code in use is its top eight bits.
    logic signed [1:0]    y_sign;
    logic signed [1:0]    d_sign;
    logic signed [1:0]    agree;
    logic [2:0]           shift;
    logic signed [AB+1:0] step;
    logic signed [AB+1:0] moved;
    logic [AB-1:0]        clamped;
    logic [AB-1:0]        accumulator;  // code in quarters

    assign y_sign = (y_diff[4] == '0) ? 2'sd0 : y_diff[4][YC-1] ? -2'sd1 : 2'sd1;
    assign d_sign = (d_diff[4] == '0) ? 2'sd0 : d_diff[4][DC-1] ? -2'sd1 : 2'sd1;
    assign agree  = y_sign * d_sign;

    always_comb begin
        if      (window < FIRST_UPDATE + 16) shift = 3'd5;
        else if (window < FIRST_UPDATE + 26) shift = 3'd4;
        else if (window < FIRST_UPDATE + 36) shift = 3'd3;
        else if (window < FIRST_UPDATE + 46) shift = 3'd2;
        else if (window < FIRST_UPDATE + 56) shift = 3'd1;
        else                                 shift = 3'd0;
    end

    assign step    = (AB+2)'(1) <<< shift;
    assign moved   = $signed({2'b00, accumulator})
                   - ((agree > 0) ? step : (agree < 0) ? -step : '0);
    assign clamped = (moved < $signed({2'b00, ACC_MIN})) ? ACC_MIN
                   : (moved > $signed({2'b00, ACC_MAX})) ? ACC_MAX
                   : AB'(moved);

    always_ff @(posedge cal_clock or negedge rst_n_int) begin
        if (!rst_n_int)  accumulator <= ACC_START;
        else if (load)   accumulator <= {g_load, 2'b10};
        else if (update) accumulator <= clamped;
    end

    assign g = accumulator[AB-1:AB-8];

endmodule
