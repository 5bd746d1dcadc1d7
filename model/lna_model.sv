// =============================================================================
// lna_model.sv          amplifier core as a cubic with input noise
// =============================================================================

`timescale 1ns / 1fs

// node = a1 (x + n) + a3 (x + n)^3, x the available source voltage and n the
// amplifier's own input noise, set so that F = 1 + n^2 / (k T0 R B)
module lna_model (
    input  logic tick,
    input  real  source,
    output real  node
);

    `include "rf_sample.svh"

    real    a1     = 6.0;
    real    a3     = -60.0;
    real    nf_db  = 2.3;
    logic   noisy  = 1'b0;
    integer seed   = 2;

    real    input_voltage;
    real    noise_rms;

    `include "gaussian.svh"

    initial node = 0.0;

    always @(negedge tick) begin
        input_voltage = source;
        if (noisy) begin
            noise_rms     = $sqrt(($pow(10.0, nf_db / 10.0) - 1.0) * SOURCE_NOISE);
            input_voltage = input_voltage + noise_rms * unit_normal();
        end
        node = a1 * input_voltage + a3 * input_voltage ** 3;
    end

endmodule
