// =============================================================================
// frontend_model.sv     front end of blocks on one sample grid
// =============================================================================

`timescale 1ns / 1fs

module frontend_model (
    input  real        source,
    input  logic       test_en,
    input  logic       strobe,
    input  logic [6:0] code,
    output real        rfout,
    output logic       decision,
    output logic       tick
);

    `include "rf_sample.svh"

    real node;
    real det;
    real rep;

    // Sources update on the rising tick and the blocks on the falling one
    initial tick = 1'b0;
    always #(SAMPLE_NS / 2.0) tick = ~tick;

    lna_model        core       (.tick(tick), .source(source), .node(node));
    buffer_model     buffer     (.node(node), .rfout(rfout));
    detector_model   detector   (.tick(tick), .enable(test_en), .code(code),
                                 .node(node), .det(det), .rep(rep));
    comparator_model comparator (.strobe(strobe), .inp(det), .inn(rep), .decision(decision));

endmodule
