// =============================================================================
// buffer_model.sv       output follower as a cubic of its gate
// =============================================================================

`timescale 1ns / 1fs

module buffer_model (
    input  real node,
    output real rfout
);

    real a1 = 0.6;
    real a3 = -0.5;

    always @* rfout = a1 * node + a3 * node ** 3;

endmodule
