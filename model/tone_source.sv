// =============================================================================
// tone_source.sv        CW source with its 50 ohm noise
// =============================================================================

`timescale 1ns / 1fs

// Drives the available source voltage (Vs/2) on the model's sample grid
module tone_source (
    input  logic tick,
    input  logic enable,
    output real  source
);

    `include "rf_sample.svh"

    real    level_dbm  = -30.0;
    real    frequency  = TONE_HZ;
    logic   noisy      = 1'b0;
    integer seed       = 1;

    real    amplitude;
    longint samples    = 0;

    `include "gaussian.svh"

    initial source = 0.0;

    // Phase counts samples from the tone's own start, as a switched CW source
    // does. Counting keeps every tone on its DFT bin, where the tick's
    // rounding to the time precision would not.
    always @(posedge tick) begin
        if (!enable)
            samples = 0;

        source = 0.0;
        if (enable) begin
            amplitude = $sqrt(2.0 * SOURCE_OHM * 1e-3 * $pow(10.0, level_dbm / 10.0));
            source    = amplitude * $sin(2.0 * PI * frequency * samples / SAMPLE_HZ);
            samples   = samples + 1;
        end
        if (noisy)
            source = source + $sqrt(SOURCE_NOISE) * unit_normal();
    end

endmodule
