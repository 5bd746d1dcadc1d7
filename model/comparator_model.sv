// =============================================================================
// comparator_model.sv   StrongARM decision with its latch
// =============================================================================

`timescale 1ns / 1fs

module comparator_model (
    input  logic strobe,
    input  real  inp,
    input  real  inn,
    output logic decision
);

    real offset = 0.0;

    initial decision = 1'b0;

    always @(posedge strobe)
        decision <= (inp - inn + offset) > 0.0;

endmodule
