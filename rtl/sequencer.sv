// =============================================================================
// sequencer.sv          test-mode sequencer of the gain check
// =============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       en,
    input  logic       autozero,
    input  logic       decision,
    output logic       strobe,
    output logic       tone_req,
    output logic       pass,
    output logic       done,
    output logic [6:0] code
);

    // -------------------------------------------------------------------------
    // Falling clock edges after the release
    // -------------------------------------------------------------------------

    // default sequence
    localparam logic [4:0] QUIET_FIRST   = 5'd3;
    localparam logic [4:0] QUIET_LAST    = 5'd6;
    localparam logic [4:0] TONE_FIRST    = 5'd9;
    localparam logic [4:0] TONE_LAST     = 5'd12;
    localparam logic [4:0] DONE_EDGE     = 5'd13;

    // auto-zeroed sequence, one zeroing decision every third edge
    localparam logic [4:0] ZERO_FIRST    = 5'd3;
    localparam logic [4:0] ZERO_LAST     = 5'd21;
    localparam logic [4:0] ZERO_CYCLES   = 5'd3;
    localparam logic [4:0] AZ_TONE_FIRST = 5'd24;
    localparam logic [4:0] AZ_TONE_LAST  = 5'd27;
    localparam logic [4:0] AZ_DONE_EDGE  = 5'd28;

    // The SAR starts at mid-scale. The pair balances at code 52, because the
    // trim moves det by the log of the sink ratio, so the default sequence
    // holds that code.
    localparam logic [6:0] MID_SCALE     = 7'b1000000;
    localparam logic [6:0] BALANCE       = 7'b0110100;

    logic       reset_n;
    logic [4:0] edge_count;
    logic [4:0] next_count;
    logic       zeroing;
    logic       zeroing_now;
    logic       next_strobe;
    logic       strobe_en;
    logic       failed;
    logic [6:0] trial;
    logic [6:0] trim;
    logic       gated_clock;
    logic       enabled;
    logic       armed;

    // Arming
    // The kit's latch is transparent while rst_n is low and cleared while en
    // or test_en is low, so a reset arms it if both are high at any time
    // before the release, whichever rose last. After a drop of en or test_en
    // the sequencer stays in reset until rst_n has been low again.
    assign enabled = test_en & en;

    sg13g2_dllrq_1 arm_latch (
        .Q       (armed),
        .D       (enabled),
        .GATE_N  (rst_n),
        .RESET_B (enabled)
    );

    // rst_n, test_en or en low holds the sequencer in reset, and so does a
    // missing arm
    assign reset_n = rst_n & enabled & armed;

    // autozero is taken at the first falling edge after the release and held
    // in zeroing from then on
    assign zeroing_now = (edge_count == 5'd0) ? autozero : zeroing;

    assign next_count = edge_count + 5'd1;

    always_comb begin
        if (zeroing_now)
            next_strobe = (next_count >= ZERO_FIRST - 5'd1 && next_count < ZERO_LAST
                           && (next_count - (ZERO_FIRST - 5'd1)) % ZERO_CYCLES == 5'd0)
                       || (next_count >= AZ_TONE_FIRST - 5'd1 && next_count < AZ_TONE_LAST);
        else
            next_strobe = (next_count >= QUIET_FIRST - 5'd1 && next_count < QUIET_LAST)
                       || (next_count >= TONE_FIRST - 5'd1 && next_count < TONE_LAST);
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Every flop takes the falling edge, which launches the strobe enable and
    // ends each strobe. The comparator has then evaluated for a half cycle.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            edge_count <= 5'd0;
            zeroing    <= 1'b0;
            strobe_en  <= 1'b0;
            failed     <= 1'b0;
            trial      <= MID_SCALE;
            trim       <= MID_SCALE;
            tone_req   <= 1'b0;
            pass       <= 1'b0;
            done       <= 1'b0;
        end else if (!done) begin
            edge_count <= next_count;
            zeroing    <= zeroing_now;
            strobe_en  <= next_strobe;

            // An unresolved (x) decision takes the else branch. In the zeroing
            // it counts as a 0 and clears the trial bit, and in the quiet and
            // tone strobes it fails the part, which is why the failing
            // condition sits in the else branch there.
            if (strobe_en) begin
                if (tone_req) begin
                    if (decision)
                        failed <= failed;
                    else
                        failed <= 1'b1;
                end else if (zeroing) begin
                    if (decision)
                        trim <= trim | (trial >> 1);
                    else
                        trim <= (trim & ~trial) | (trial >> 1);
                    trial <= trial >> 1;
                end else if (!decision) begin
                    failed <= failed;
                end else begin
                    failed <= 1'b1;
                end
            end

            if (next_count == (zeroing_now ? ZERO_LAST : QUIET_LAST))
                tone_req <= 1'b1;

            // A code at either end means an offset beyond the trim's range
            if (next_count == (zeroing_now ? AZ_DONE_EDGE : DONE_EDGE)) begin
                pass <= ~failed & ~(zeroing && (trim == 7'd0 || trim == 7'd127));
                done <= 1'b1;
            end
        end
    end

    // In reset the autozero pin picks the code, so that det has settled on
    // the first trial before the release
    assign code = zeroing_now ? trim : BALANCE;

    // -------------------------------------------------------------------------
    // Comparator clock
    // -------------------------------------------------------------------------

    // The kit's latch clock gate holds the enable while clk is high, so the
    // strobe cannot glitch even if synthesis or placement skews strobe_en
    sg13g2_lgcp_1 strobe_gate (
        .GCLK (gated_clock),
        .CLK  (clk),
        .GATE (strobe_en)
    );

    // The gate's latch powers up unknown and loads only while clk is low, so
    // reset masks its output. A strobe running when reset falls is cut short,
    // which the comparator takes as an early precharge.
    sg13g2_and2_1 strobe_mask (
        .X (strobe),
        .A (gated_clock),
        .B (reset_n)
    );

endmodule
