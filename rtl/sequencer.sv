// =============================================================================
// sequencer.sv          test-mode sequencer of the gain check
// =============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic decision,
    output logic strobe,
    output logic tone_req,
    output logic pass,
    output logic done
);

    // -------------------------------------------------------------------------
    // Falling clock edges after the release of rst_n
    // -------------------------------------------------------------------------

    localparam logic [3:0] QUIET_FIRST = 4'd3;
    localparam logic [3:0] QUIET_LAST  = 4'd6;
    localparam logic [3:0] TONE_FIRST  = 4'd9;
    localparam logic [3:0] TONE_LAST   = 4'd12;
    localparam logic [3:0] DONE_EDGE   = 4'd13;

    logic       reset_n;
    logic [3:0] edge_count;
    logic [3:0] next_count;
    logic       next_strobe;
    logic       strobe_en;
    logic       failed;

    // test_en low holds the sequencer in reset
    assign reset_n = rst_n & test_en;

    assign next_count  = edge_count + 4'd1;
    assign next_strobe = (next_count >= QUIET_FIRST - 4'd1 && next_count < QUIET_LAST)
                      || (next_count >= TONE_FIRST - 4'd1 && next_count < TONE_LAST);

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Every flop takes the falling edge, which launches the strobe enable and
    // ends each strobe. The comparator has then evaluated for a half cycle.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            edge_count <= 4'd0;
            strobe_en  <= 1'b0;
            failed     <= 1'b0;
            tone_req   <= 1'b0;
            pass       <= 1'b0;
            done       <= 1'b0;
        end else if (!done) begin
            edge_count <= next_count;
            strobe_en  <= next_strobe;

            // An unresolved (x) decision takes the else branch, so it counts as a 0
            if (strobe_en) begin
                if (decision)
                    failed <= failed | ~tone_req;
                else
                    failed <= failed | tone_req;
            end

            if (next_count == QUIET_LAST)
                tone_req <= 1'b1;

            if (next_count == DONE_EDGE) begin
                pass <= ~failed;
                done <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Comparator clock
    // -------------------------------------------------------------------------

    // The kit's latch clock gate holds the enable while clk is high, so the
    // strobe cannot glitch even if synthesis or placement skews strobe_en
    sg13g2_lgcp_1 strobe_gate (
        .GCLK (strobe),
        .CLK  (clk),
        .GATE (strobe_en)
    );

endmodule
