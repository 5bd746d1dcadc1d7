// =============================================================================
// sequencer_tb.sv       self-checking bench of the test sequencer
// =============================================================================

`timescale 1ns / 1fs

module sequencer_tb;

    `include "rf_sample.svh"

    // -------------------------------------------------------------------------
    // Tester pattern
    // -------------------------------------------------------------------------

    localparam real HALF_NS         = 25.0;        // 20 MHz
    localparam real TONE_DBM        = -25.0;
    localparam real TONE_WAIT_NS    = 200.0;
    localparam int  RESET_CYCLES    = 8;
    localparam int  HOLD_CYCLES     = 4;
    localparam int  EDGE_LIMIT      = 32;
    localparam int  WATCHDOG_CYCLES = 2000;

    // Falling edges after the release and clock cycles of the strobes
    localparam int  TONE_REQ_EDGE   = 6;
    localparam int  DONE_EDGE       = 13;
    localparam int  QUIET_FIRST     = 3;
    localparam int  QUIET_LAST      = 6;
    localparam int  TONE_FIRST      = 9;
    localparam int  TONE_LAST       = 12;
    localparam int  STROBES         = 4;

    // -------------------------------------------------------------------------
    // Healthy part: the model bench's coefficients at tt, extracted core
    // -------------------------------------------------------------------------

    localparam real CORE_A1         = 9.256;       // 19.3 dB node gain
    localparam real CORE_A3         = -38.73;
    localparam real CORE_NF_DB      = 2.262;
    localparam real BUFFER_A1       = 0.7687;
    localparam real BUFFER_A3       = -0.2796;
    localparam real DETECTOR_SCALE  = 0.8003;      // 35.3 mV at -25 dBm
    localparam real DETECTOR_POWER  = 1.730;
    localparam real TAU_NS          = 14.43;
    localparam real THRESHOLD       = 10e-3;
    localparam real LOW_GAIN_DB     = 8.0;

    typedef enum {TONE_IN_PAUSE, TONE_NEVER, TONE_LATE, TONE_EARLY} tone_plan_t;

    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic test_en = 1'b0;
    logic tone_on = 1'b0;
    logic strobe;
    logic tone_req;
    logic pass;
    logic done;
    logic decision;
    logic tick;
    real  source;
    real  rfout;

    sequencer      dut      (.clk(clk), .rst_n(rst_n), .test_en(test_en), .decision(decision),
                             .strobe(strobe), .tone_req(tone_req), .pass(pass), .done(done));
    tone_source    tone     (.tick(tick), .enable(tone_on), .source(source));
    frontend_model frontend (.source(source), .test_en(test_en), .strobe(strobe),
                             .rfout(rfout), .decision(decision), .tick(tick));

    // -------------------------------------------------------------------------
    // Bookkeeping of one sequence
    // -------------------------------------------------------------------------

    int   failures;
    bit   in_sequence;
    bit   holding;
    int   rising_edges;
    int   falling_edges;
    int   quiet_strobes;
    int   tone_strobes;
    int   stray_strobes;
    int   tone_req_rises;
    int   tone_req_edge;
    int   tone_req_error_edge;
    int   running_error_edge;
    int   done_edge;
    logic running_pass;
    logic running_done;

    always @(posedge strobe)
        if (holding)
            stray_strobes++;
        else if (in_sequence) begin
            if (strobe !== 1'b1)
                stray_strobes++;
            else if (rising_edges >= QUIET_FIRST && rising_edges <= QUIET_LAST)
                quiet_strobes++;
            else if (rising_edges >= TONE_FIRST && rising_edges <= TONE_LAST)
                tone_strobes++;
            else
                stray_strobes++;
        end

    always @(posedge tone_req)
        if (in_sequence)
            tone_req_rises++;

    function automatic void check(string name, bit ok, string expected, string seen);
        if (!ok) begin
            failures++;
            $display("case %s: expected %s, seen %s", name, expected, seen);
        end
    endfunction

    // -------------------------------------------------------------------------
    // Tester actions
    // -------------------------------------------------------------------------

    // Outputs are read at the end of each low half, before the next rise
    task automatic tester_cycle();
        rising_edges++;
        clk = 1'b1;
        #(HALF_NS);
        falling_edges++;
        clk = 1'b0;
        #(HALF_NS);
        if (in_sequence)
            watch_outputs();
    endtask

    function automatic void watch_outputs();
        if (falling_edges < DONE_EDGE && running_error_edge == 0
            && (pass !== 1'b0 || done !== 1'b0)) begin
            running_error_edge = falling_edges;
            running_pass       = pass;
            running_done       = done;
        end
        if (falling_edges <= DONE_EDGE && tone_req_error_edge == 0
            && tone_req !== (falling_edges >= TONE_REQ_EDGE))
            tone_req_error_edge = falling_edges;
        if (tone_req_edge == 0 && tone_req === 1'b1)
            tone_req_edge = falling_edges;
        if (done_edge == 0 && done === 1'b1)
            done_edge = falling_edges;
    endfunction

    // The model's replica has no settling of its own, so the reset is held
    // for the detector's decay (20 time constants) rather than the 4 us that
    // the transistor replica needs
    task automatic reset_part(string name, logic tone_during_reset);
        in_sequence = 1'b0;
        rst_n       = 1'b0;
        test_en     = 1'b1;
        tone_on     = tone_during_reset;
        repeat (RESET_CYCLES) tester_cycle();
        check(name, {strobe, tone_req, pass, done} === 4'b0000,
              "all outputs 0 in reset",
              $sformatf("strobe = %b tone_req = %b pass = %b done = %b", strobe, tone_req, pass, done));
    endtask

    task automatic release_reset();
        rising_edges        = 0;
        falling_edges       = 0;
        quiet_strobes       = 0;
        tone_strobes        = 0;
        stray_strobes       = 0;
        tone_req_rises      = 0;
        tone_req_edge       = 0;
        tone_req_error_edge = 0;
        running_error_edge  = 0;
        done_edge           = 0;
        in_sequence         = 1'b1;
        rst_n               = 1'b1;
        #(HALF_NS);
    endtask

    task automatic run_until_tone_req();
        while (tone_req !== 1'b1 && falling_edges < EDGE_LIMIT)
            tester_cycle();
    endtask

    task automatic tester_pause(real pause_ns, logic start_tone);
        if (start_tone)
            tone_on = 1'b1;
        #(pause_ns);
    endtask

    // A late tone starts after the last tone strobe has been decided
    task automatic run_until_done(logic late_tone);
        while (done !== 1'b1 && falling_edges < EDGE_LIMIT) begin
            tester_cycle();
            if (late_tone && falling_edges == TONE_LAST)
                tone_on = 1'b1;
        end
    endtask

    task automatic check_sequence(string name, logic expect_pass);
        string seen;

        check(name, running_error_edge == 0,
              $sformatf("done = 0 and pass = 0 before falling edge %0d", DONE_EDGE),
              $sformatf("done = %b and pass = %b at falling edge %0d",
                        running_done, running_pass, running_error_edge));
        check(name, tone_req_rises == 1 && tone_req_edge == TONE_REQ_EDGE && tone_req_error_edge == 0,
              $sformatf("tone_req to rise once, at falling edge %0d, and stay high", TONE_REQ_EDGE),
              $sformatf("%0d rises, first seen high at falling edge %0d, first wrong at %0d",
                        tone_req_rises, tone_req_edge, tone_req_error_edge));
        check(name, quiet_strobes == STROBES && tone_strobes == STROBES && stray_strobes == 0,
              $sformatf("%0d quiet strobes in cycles %0d to %0d and %0d tone strobes in cycles %0d to %0d",
                        STROBES, QUIET_FIRST, QUIET_LAST, STROBES, TONE_FIRST, TONE_LAST),
              $sformatf("%0d quiet, %0d tone and %0d other strobes",
                        quiet_strobes, tone_strobes, stray_strobes));
        if (done_edge == 0)
            seen = $sformatf("no done within %0d falling edges", EDGE_LIMIT);
        else
            seen = $sformatf("done at falling edge %0d", done_edge);
        check(name, done_edge == DONE_EDGE,
              $sformatf("done to rise at falling edge %0d", DONE_EDGE), seen);
        check(name, pass === expect_pass,
              $sformatf("pass = %b with done", expect_pass),
              $sformatf("pass = %b", pass));

        seen = "";
        repeat (HOLD_CYCLES) begin
            tester_cycle();
            if (seen == "" && (pass !== expect_pass || done !== 1'b1))
                seen = $sformatf("pass = %b and done = %b at falling edge %0d", pass, done, falling_edges);
        end
        check(name, seen == "",
              $sformatf("pass = %b and done = 1 held for %0d cycles after done", expect_pass, HOLD_CYCLES),
              seen);
        check(name, stray_strobes == 0,
              "no strobe after done",
              $sformatf("%0d other strobes", stray_strobes));
        in_sequence = 1'b0;
    endtask

    task automatic run_sequence(string name, logic expect_pass, tone_plan_t plan, real pause_ns);
        reset_part(name, plan == TONE_EARLY);
        release_reset();
        run_until_tone_req();
        tester_pause(pause_ns, plan == TONE_IN_PAUSE);
        run_until_done(plan == TONE_LATE);
        check_sequence(name, expect_pass);
        tone_on = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Mid-sequence drops of rst_n or test_en
    // -------------------------------------------------------------------------

    task automatic drop_signal(string signal);
        in_sequence = 1'b0;
        if (signal == "rst_n")
            rst_n = 1'b0;
        else
            test_en = 1'b0;
    endtask

    task automatic check_reset_values(string name, string where);
        check(name, {tone_req, pass, done} === 3'b000,
              $sformatf("tone_req = 0, pass = 0 and done = 0 at once after the drop %s", where),
              $sformatf("tone_req = %b pass = %b done = %b", tone_req, pass, done));
        if (clk === 1'b0)
            check(name, strobe === 1'b0,
                  $sformatf("strobe = 0 at once after the drop %s", where),
                  $sformatf("strobe = %b", strobe));
    endtask

    // The tester keeps clocking while the part is held
    task automatic hold_after_drop(string name, string where);
        string seen;

        stray_strobes = 0;
        holding       = 1'b1;
        seen          = "";
        repeat (HOLD_CYCLES) begin
            clk = 1'b1;
            #(HALF_NS);
            clk = 1'b0;
            #(HALF_NS);
            if (seen == "" && {strobe, tone_req, pass, done} !== 4'b0000)
                seen = $sformatf("strobe = %b tone_req = %b pass = %b done = %b",
                                 strobe, tone_req, pass, done);
        end
        check(name, seen == "",
              $sformatf("all outputs 0 while held after the drop %s", where), seen);
        check(name, stray_strobes == 0,
              $sformatf("no strobe while held after the drop %s", where),
              $sformatf("%0d strobes", stray_strobes));
        holding = 1'b0;
        tone_on = 1'b0;
    endtask

    task automatic run_drop(string name, string signal);
        // drop in the second tone strobe
        reset_part(name, 1'b0);
        release_reset();
        run_until_tone_req();
        tester_pause(TONE_WAIT_NS, 1'b1);
        while (falling_edges < TONE_FIRST)
            tester_cycle();
        rising_edges++;
        clk = 1'b1;
        #(HALF_NS / 5.0);
        check(name, strobe === 1'b1, "a tone strobe running before the drop",
              $sformatf("strobe = %b", strobe));
        drop_signal(signal);
        #0.001;
        check_reset_values(name, "in a tone strobe");

        // The kit's clock gate holds its enable while clk is high, so the
        // running strobe ends with the clock's high phase, never cut short
        #(HALF_NS * 4.0 / 5.0 - 0.001);
        clk = 1'b0;
        #0.001;
        check(name, strobe === 1'b0, "strobe = 0 at the falling clock edge after the drop in a tone strobe",
              $sformatf("strobe = %b", strobe));
        #(HALF_NS - 0.001);
        hold_after_drop(name, "in a tone strobe");

        // a full sequence after it, then a drop once pass and done are set
        run_sequence(name, 1'b1, TONE_IN_PAUSE, TONE_WAIT_NS);
        check(name, pass === 1'b1 && done === 1'b1, "pass = 1 and done = 1 before the drop after done",
              $sformatf("pass = %b and done = %b", pass, done));
        drop_signal(signal);
        #0.001;
        check_reset_values(name, "after done");
        #(HALF_NS - 0.001);
        hold_after_drop(name, "after done");
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        #(WATCHDOG_CYCLES * 2.0 * HALF_NS);
        $display("sequencer_tb: watchdog after %0d clock periods", WATCHDOG_CYCLES);
        $fatal(1);
    end

    initial begin
        failures = 0;

        frontend.core.a1            = CORE_A1;
        frontend.core.a3            = CORE_A3;
        frontend.core.nf_db         = CORE_NF_DB;
        frontend.buffer.a1          = BUFFER_A1;
        frontend.buffer.a3          = BUFFER_A3;
        frontend.detector.power     = DETECTOR_POWER;
        frontend.detector.scale     = DETECTOR_SCALE;
        frontend.detector.tau_ns    = TAU_NS;
        frontend.detector.threshold = THRESHOLD;
        tone.level_dbm              = TONE_DBM;

        run_sequence("a (healthy part)", 1'b1, TONE_IN_PAUSE, TONE_WAIT_NS);

        frontend.core.a1 = CORE_A1 * $pow(10.0, -LOW_GAIN_DB / 20.0);
        run_sequence("b (gain 8 dB low)", 1'b0, TONE_IN_PAUSE, TONE_WAIT_NS);
        frontend.core.a1 = CORE_A1;

        run_sequence("c (no tone)", 1'b0, TONE_NEVER, TONE_WAIT_NS);
        run_sequence("d (late tone)", 1'b0, TONE_LATE, TONE_WAIT_NS);
        run_drop("e (rst_n dropped)", "rst_n");
        run_drop("f (test_en dropped)", "test_en");
        run_sequence("g (long pause)", 1'b1, TONE_IN_PAUSE, 100 * 2.0 * HALF_NS);
        run_sequence("h (tone from the start)", 1'b0, TONE_EARLY, TONE_WAIT_NS);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
