// =============================================================================
// rf_sample.svh         sample grid of the real-number model
// =============================================================================

// Sixteen samples a period of the 2.44 GHz tone, so a 25 ns record holds
// whole periods of 2.40, 2.44 and 2.48 GHz alike
localparam real TONE_HZ        = 2.44e9;
localparam int  PERIOD_SAMPLES = 16;
localparam real SAMPLE_HZ      = TONE_HZ * PERIOD_SAMPLES;
localparam real SAMPLE_NS      = 1.0e9 / SAMPLE_HZ;

// mean square of the 50 ohm source at 290 K, on Vs/2, over the sampled band
localparam real BOLTZMANN      = 1.380649e-23;
localparam real T0_KELVIN      = 290.0;
localparam real SOURCE_OHM     = 50.0;
localparam real SOURCE_NOISE   = BOLTZMANN * T0_KELVIN * SOURCE_OHM * SAMPLE_HZ / 2.0;
localparam real PI             = 3.14159265358979323846;
