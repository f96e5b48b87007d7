// ----------------------------------------------------------------------------
// antrate_dig.sv : cancellation logic, g register and calibration
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module antrate_dig #(
    parameter int GMIN_Q7 = 218,  // g = (GMIN_Q7 + code) / 128
    parameter int DELAY_V1 = 6,   // fs2 samples that align v1 with the stage-2 reads
    parameter int W = 12
) (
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
    output logic         dith
);

    // ------------------------------------------------------------ constants
    localparam int WAIT_TICKS   = 256;      // 64 fs1 cycles of loop recovery
    localparam int DEC_BITS     = 6;        // 64 ticks a decimated sample
    localparam int ORDER        = 3;
    localparam int PRIME        = 4;
    localparam int UPDATES      = 240;
    localparam int GEAR_BITS    = 5;        // 32 updates a gear
    localparam int SHIFT_FIRST  = 7;
    localparam int SHIFT_LAST   = 1;
    localparam int FRACTION     = 4;
    localparam int YB           = 31;
    localparam int DB           = 21;
    localparam int AB           = 8 + FRACTION;
    localparam logic [14:0] LFSR_SEED = 15'h2B6D;

    // ------------------------------------------------------------ reset
    // Two-stage synchroniser on the release only, so the first logic edge
    // after RST_N rises sees a clean reset.
    logic [1:0] rst_sync;
    logic       rst_n_int;

    always_ff @(negedge clk2 or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_n_int = rst_sync[1];

    // ------------------------------------------------------------ bitstreams
    logic [DELAY_V1:0]   v1_line;
    logic [4:0]          v2_line;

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

    assign g_q7    = 10'(GMIN_Q7) + {2'b00, g};
    assign v1_term = v1_line[DELAY_V1] ? W'(128) : -W'(128);

    logic v2_now;
    logic v2_then;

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

    // ------------------------------------------------------------ sequencer
    // The first edge after the synchroniser is tick 0. The tick count runs
    // only while calibrating and paces the dither, the wait and the filter.
    logic        started;
    logic        running;
    logic [13:0] tick;
    logic        step_dither;
    logic        filter_on;
    logic        boundary;
    logic        update;
    logic        last_update;
    logic [7:0]  windows;
    logic [7:0]  updates;

    assign running     = cal || (!started && !g_load_en);
    assign step_dither = running && (tick[1:0] == 2'b00);
    assign filter_on   = cal && (tick >= 14'(WAIT_TICKS));
    assign boundary    = filter_on && (tick > 14'(WAIT_TICKS))
                      && (tick[DEC_BITS-1:0] == '0);
    assign update      = boundary && (windows >= 8'(PRIME));
    assign updates     = windows - 8'(PRIME);
    assign last_update = update && (updates == 8'(UPDATES - 1));

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int) begin
            started  <= 1'b0;
            cal      <= 1'b0;
            cal_done <= 1'b0;
            tick     <= '0;
            windows  <= '0;
        end else begin
            if (!started) begin
                started <= 1'b1;
                if (g_load_en) cal_done <= 1'b1;
                else           cal      <= 1'b1;
            end
            if (running)  tick    <= tick + 14'd1;
            if (boundary) windows <= windows + 8'd1;
            if (last_update) begin
                cal      <= 1'b0;
                cal_done <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------ dither
    // x^15 + x^14 + 1, one step an fs1 cycle. DITH changes only on a falling
    // edge of CLK2, so it is settled at cmp1's strobe; it rests at the seed's
    // bit (low) outside CAL.
    logic [14:0] lfsr;

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int)       lfsr <= LFSR_SEED;
        else if (last_update) lfsr <= LFSR_SEED;
        else if (step_dither) lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    assign dith = lfsr[14];

    // ------------------------------------------------------------ decimator
    // sinc3 of the word and of (v2(k) - v2(k-4)) / 2, each integrator fed by
    // the old value of the one before. The sums wrap, which the combs undo
    // because the widths hold the decimated first difference.
    logic signed [YB-1:0] y_int  [ORDER];
    logic signed [DB-1:0] d_int  [ORDER];
    logic signed [YB-1:0] y_comb [ORDER+1];
    logic signed [DB-1:0] d_comb [ORDER+1];
    logic signed [YB-1:0] y_diff [ORDER+2];
    logic signed [DB-1:0] d_diff [ORDER+2];
    logic signed [1:0]    d_bit;

    assign d_bit = (v2_now == v2_then) ? 2'sd0 : v2_now ? 2'sd1 : -2'sd1;

    always_comb begin
        y_diff[0] = y_int[ORDER-1];
        d_diff[0] = d_int[ORDER-1];
        for (int s = 0; s <= ORDER; s++) begin
            y_diff[s+1] = y_diff[s] - y_comb[s];
            d_diff[s+1] = d_diff[s] - d_comb[s];
        end
    end

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int) begin
            for (int s = 0; s < ORDER; s++) begin
                y_int[s] <= '0;
                d_int[s] <= '0;
            end
            for (int s = 0; s <= ORDER; s++) begin
                y_comb[s] <= '0;
                d_comb[s] <= '0;
            end
        end else if (filter_on) begin
            y_int[0] <= y_int[0] + YB'(word);
            d_int[0] <= d_int[0] + DB'(d_bit);
            for (int s = 1; s < ORDER; s++) begin
                y_int[s] <= y_int[s] + y_int[s-1];
                d_int[s] <= d_int[s] + d_int[s-1];
            end
            if (boundary) begin
                for (int s = 0; s <= ORDER; s++) begin
                    y_comb[s] <= y_diff[s];
                    d_comb[s] <= d_diff[s];
                end
            end
        end
    end

    // ------------------------------------------------------------ LMS
    // Sign-sign on the first differences: the code falls when they agree.
    // The step halves every GEAR_BITS updates down to SHIFT_LAST, and the
    // accumulator saturates at both ends of the code range.
    logic signed [1:0]    y_sign;
    logic signed [1:0]    d_sign;
    logic signed [1:0]    agree;
    logic [2:0]           gear;
    logic [2:0]           shift;
    logic signed [AB+1:0] step;
    logic signed [AB+1:0] moved;
    logic [AB-1:0]        accumulator;
    logic [AB-1:0]        clamped;
    logic [AB:0]          rounded;

    assign y_sign = (y_diff[ORDER+1] == '0) ? 2'sd0 : y_diff[ORDER+1][YB-1] ? -2'sd1 : 2'sd1;
    assign d_sign = (d_diff[ORDER+1] == '0) ? 2'sd0 : d_diff[ORDER+1][DB-1] ? -2'sd1 : 2'sd1;
    assign agree  = y_sign * d_sign;
    assign gear   = (updates[7:GEAR_BITS] > 3'(SHIFT_FIRST - SHIFT_LAST))
                  ? 3'(SHIFT_FIRST - SHIFT_LAST) : updates[7:GEAR_BITS];
    assign shift  = 3'(SHIFT_FIRST) - gear;
    assign step   = (AB+2)'(1) <<< shift;
    assign moved  = $signed({2'b00, accumulator})
                  - ((agree > 0) ? step : (agree < 0) ? -step : '0);
    assign clamped = (moved < 0) ? '0
                   : (moved > (AB+2)'(255 << FRACTION)) ? AB'(255 << FRACTION)
                   : AB'(moved);
    assign rounded = {1'b0, clamped} + (AB+1)'(1 << (FRACTION - 1));

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int) begin
            accumulator <= AB'(128 << FRACTION);
            g           <= 8'd128;
        end else if (!started) begin
            if (g_load_en) g <= g_load;
        end else if (update) begin
            accumulator <= clamped;
            g           <= rounded[AB-1:FRACTION];
        end
    end

endmodule
