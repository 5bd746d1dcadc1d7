// =============================================================================
// model_bench.sv        gain, intercept, noise and trip of the model
// =============================================================================

`timescale 1ns / 1fs

module model_bench;

    `include "rf_sample.svh"

    localparam int SETTLE_SAMPLES = 8 * PERIOD_SAMPLES;
    localparam int RECORD_SAMPLES = 61 * PERIOD_SAMPLES;     // 25 ns, 40 MHz grid

    real    source;
    real    first_tone;
    real    second_tone;
    real    rfout;
    logic   tick;
    logic   tone_on    = 1'b0;
    logic   test_en    = 1'b0;
    logic   strobe     = 1'b0;
    logic   decision;

    string  mode;
    real    level_dbm;
    real    value;
    integer noise_samples;

    tone_source    first  (.tick(tick), .enable(tone_on), .source(first_tone));
    tone_source    second (.tick(tick), .enable(tone_on), .source(second_tone));
    frontend_model dut    (.source(source), .test_en(test_en), .strobe(strobe),
                           .code(7'b1000000), .rfout(rfout), .decision(decision),
                           .tick(tick));

    always @* source = first_tone + second_tone;

    // -------------------------------------------------------------------------
    // Record of rfout and its tones
    // -------------------------------------------------------------------------

    real record [0:RECORD_SAMPLES-1];

    task automatic take_record();
        for (int k = 0; k < RECORD_SAMPLES; k++) begin
            @(posedge tick);
            record[k] = rfout;
        end
    endtask

    function automatic real tone_amplitude(real frequency);
        real in_phase = 0.0;
        real quadrature = 0.0;
        for (int k = 0; k < RECORD_SAMPLES; k++) begin
            in_phase   += record[k] * $cos(2.0 * PI * frequency * k / SAMPLE_HZ);
            quadrature += record[k] * $sin(2.0 * PI * frequency * k / SAMPLE_HZ);
        end
        return 2.0 / RECORD_SAMPLES * $sqrt(in_phase ** 2 + quadrature ** 2);
    endfunction

    function automatic real source_amplitude(real dbm);
        return $sqrt(2.0 * SOURCE_OHM * 1e-3 * $pow(10.0, dbm / 10.0));
    endfunction

    // -------------------------------------------------------------------------
    // Coefficients from the block runs
    // -------------------------------------------------------------------------

    `define COEFFICIENT(name, target) \
        if (!$value$plusargs({name, "=%f"}, target)) begin \
            $display("model_bench: no +%s given", name); \
            $fatal(1); \
        end

    initial begin
        `COEFFICIENT("core_a1",         dut.core.a1)
        `COEFFICIENT("core_a3",         dut.core.a3)
        `COEFFICIENT("core_nf_db",      dut.core.nf_db)
        `COEFFICIENT("buffer_a1",       dut.buffer.a1)
        `COEFFICIENT("buffer_a3",       dut.buffer.a3)
        `COEFFICIENT("detector_scale",  dut.detector.scale)
        `COEFFICIENT("detector_power",  dut.detector.power)
        `COEFFICIENT("detector_tau_ns", dut.detector.tau_ns)
        if ($value$plusargs("comparator_offset=%f", value))
            dut.comparator.offset = value;
        if (!$value$plusargs("mode=%s", mode))
            mode = "gain";
        if (!$value$plusargs("level_dbm=%f", level_dbm))
            level_dbm = -30.0;
        if (!$value$plusargs("noise_samples=%d", noise_samples))
            noise_samples = 200000;

        first.level_dbm  = level_dbm;
        second.level_dbm = -400.0;
        second.frequency = 2.48e9;
        second.seed      = 11;

        if (mode == "gain")
            run_gain();
        else if (mode == "twotone")
            run_two_tone();
        else if (mode == "noise")
            run_noise();
        else if (mode == "trip")
            run_trip();
        else begin
            $display("model_bench: unknown mode %s", mode);
            $fatal(1);
        end
        $finish;
    end

    // -------------------------------------------------------------------------
    // Modes
    // -------------------------------------------------------------------------

    // gain of one tone at rfout over the available source voltage
    task automatic run_gain();
        tone_on = 1'b1;
        repeat (SETTLE_SAMPLES) @(posedge tick);
        take_record();
        $display("gain_db = %.6f", 20.0 * $log10(tone_amplitude(TONE_HZ) / source_amplitude(level_dbm)));
    endtask

    // intercept from the lower IM3 product, which a cubic makes as strong
    // as the upper one
    task automatic run_two_tone();
        second.level_dbm = level_dbm;
        tone_on = 1'b1;
        repeat (SETTLE_SAMPLES) @(posedge tick);
        take_record();
        $display("iip3_dbm = %.6f",
                 level_dbm + 10.0 * $log10(tone_amplitude(TONE_HZ) / tone_amplitude(2.40e9)));
        $display("fundamental_dbv = %.6f", 20.0 * $log10(tone_amplitude(TONE_HZ)));
        $display("im3_dbv = %.6f", 20.0 * $log10(tone_amplitude(2.40e9)));
    endtask

    // noise figure from the noise at rfout over that of the source alone
    task automatic run_noise();
        real sum = 0.0;
        real squares = 0.0;
        real gain;
        first.noisy = 1'b1;
        dut.core.noisy = 1'b1;
        repeat (SETTLE_SAMPLES) @(posedge tick);
        for (int k = 0; k < noise_samples; k++) begin
            @(posedge tick);
            sum     += rfout;
            squares += rfout ** 2;
        end
        gain = dut.core.a1 * dut.buffer.a1;
        $display("nf_db = %.6f", 10.0 * $log10((squares / noise_samples - (sum / noise_samples) ** 2)
                                               / (gain ** 2 * SOURCE_NOISE)));
    endtask

    // one strobe after the detector has settled on the tone
    task automatic run_trip();
        test_en = 1'b1;
        repeat (SETTLE_SAMPLES) @(posedge tick);
        tone_on = 1'b1;
        #(20.0 * dut.detector.tau_ns);
        strobe = 1'b1;
        #1;
        $display("rise_mv = %.6f", 1e3 * dut.det);
        $display("decision = %0d", decision);
        strobe = 1'b0;
    endtask

endmodule
