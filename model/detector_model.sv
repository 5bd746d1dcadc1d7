// =============================================================================
// detector_model.sv     peak detector and replica with the tester's step
// =============================================================================

`timescale 1ns / 1fs

// rise = scale * A^power, A the node's amplitude at 2.44 GHz, reached with
// one time constant. rep carries the 10 mV that the tester forces on ref.
// Each trim code step above the balance code moves det down by trim_lsb,
// through the same filter.
module detector_model (
    input  logic       tick,
    input  logic       enable,
    input  logic [6:0] code,
    input  real        node,
    output real        det,
    output real        rep
);

    `include "rf_sample.svh"

    real scale     = 2.0;
    real power     = 1.6;
    real tau_ns    = 20.0;
    real threshold = 10e-3;
    real trim_lsb  = 0.0;
    real balance   = 52.0;

    real history [0:PERIOD_SAMPLES-1];
    real cosine  [0:PERIOD_SAMPLES-1];
    real sine    [0:PERIOD_SAMPLES-1];
    real in_phase;
    real quadrature;
    real amplitude;
    real target;
    int  slot      = 0;

    initial begin
        for (int k = 0; k < PERIOD_SAMPLES; k++) begin
            history[k] = 0.0;
            cosine[k]  = $cos(2.0 * PI * k / PERIOD_SAMPLES);
            sine[k]    = $sin(2.0 * PI * k / PERIOD_SAMPLES);
        end
        det = 0.0;
        rep = 0.0;
    end

    // Samples the node on the rising tick, a half sample after the core set it,
    // and takes its amplitude by a one-bin DFT over the last period
    always @(posedge tick) begin
        history[slot] = node;
        slot          = (slot + 1) % PERIOD_SAMPLES;

        in_phase   = 0.0;
        quadrature = 0.0;
        for (int k = 0; k < PERIOD_SAMPLES; k++) begin
            in_phase   = in_phase   + history[k] * cosine[k];
            quadrature = quadrature + history[k] * sine[k];
        end
        amplitude = 2.0 / PERIOD_SAMPLES * $sqrt(in_phase ** 2 + quadrature ** 2);

        if (!enable) begin
            det = 0.0;
            rep = 0.0;
        end else begin
            target = amplitude > 0.0 ? scale * $pow(amplitude, power) : 0.0;
            target = target - (real'(code) - balance) * trim_lsb;
            det    = det + (target - det) * (1.0 - $exp(-SAMPLE_NS / tau_ns));
            rep    = threshold;
        end
    end

endmodule
