// ----------------------------------------------------------------------------
// antrate_dig.sv : cancellation logic and g register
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
    output logic         cal_done
);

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

    // ------------------------------------------------------------ g register
    // The loaded code is taken at the release of reset. With G_LOAD_EN low
    // calibration is asserted and the LMS will own the code.
    logic started;

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int) begin
            started  <= 1'b0;
            g        <= 8'd128;
            cal      <= 1'b0;
            cal_done <= 1'b0;
        end else if (!started) begin
            started <= 1'b1;
            if (g_load_en) begin
                g        <= g_load;
                cal      <= 1'b0;
                cal_done <= 1'b1;
            end else begin
                cal      <= 1'b1;
                cal_done <= 1'b0;
            end
        end
    end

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

    always_ff @(negedge clk2 or negedge rst_n_int) begin
        if (!rst_n_int) y <= '0;
        else            y <= v1_term + g_term;
    end

endmodule
