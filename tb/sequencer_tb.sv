// =============================================================================
// sequencer_tb.sv       self-checking bench of the test sequencer
// =============================================================================

`timescale 1ns / 1fs

module sequencer_tb;

    `include "rf_sample.svh"
    `include "model_tt.svh"

    // -------------------------------------------------------------------------
    // Tester pattern
    // -------------------------------------------------------------------------

    localparam real HALF_NS          = 25.0;        // 20 MHz
    localparam real TONE_DBM         = -25.0;
    localparam real TONE_WAIT_NS     = 200.0;
    localparam real ZERO_SETTLE_NS   = 150.0;
    localparam real THRESHOLD        = 10e-3;
    localparam int  RESET_CYCLES     = 8;
    localparam int  HOLD_CYCLES      = 4;
    localparam int  EDGE_LIMIT       = 32;
    localparam int  ENTRY_CYCLES     = 20;          // 1 us
    localparam int  WATCHDOG_CYCLES  = 4000;

    // Falling edges after the release. A strobe in clock cycle k is decided
    // at falling edge k.
    localparam int  TONE_REQ_EDGE    = 6;
    localparam int  DONE_EDGE        = 13;
    localparam int  QUIET_FIRST      = 3;
    localparam int  TONE_FIRST       = 9;
    localparam int  AZ_TONE_REQ_EDGE = 21;
    localparam int  AZ_DONE_EDGE     = 28;
    localparam int  ZERO_FIRST       = 3;
    localparam int  ZERO_STEP        = 3;
    localparam int  AZ_TONE_FIRST    = 24;
    localparam int  STROBES          = 4;
    localparam int  ZERO_STROBES     = 7;
    localparam int  LAST_CODE        = 127;

    localparam logic [6:0] MID_SCALE = 7'b1000000;
    localparam logic [6:0] BALANCE   = 7'b0110100;

    // -------------------------------------------------------------------------
    // Part
    // -------------------------------------------------------------------------

    localparam real LOW_GAIN_DB      = 8.0;
    localparam real UPSET_V          = 50e-3;
    localparam real LSB_LOW          = 0.15e-3;
    localparam real LSB_MID          = 0.19e-3;
    localparam real LSB_HIGH         = 0.35e-3;

    typedef enum {TONE_IN_PAUSE, TONE_NEVER, TONE_LATE, TONE_EARLY} tone_plan_t;
    typedef enum {DEFAULT_SEQUENCE, AUTO_ZEROED} sequence_t;
    typedef enum {UNKNOWN_THROUGHOUT, UNKNOWN_BEFORE_TONE, UNKNOWN_IN_TONE} unknown_t;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b0;
    logic       test_en  = 1'b0;
    logic       en       = 1'b0;
    logic       autozero = 1'b0;
    logic       tone_on  = 1'b0;
    logic       strobe;
    logic       tone_req;
    logic       pass;
    logic       done;
    logic [6:0] code;
    wire        decision;
    logic       tick;
    real        source;
    real        rfout;

    sequencer      dut      (.clk(clk), .rst_n(rst_n), .test_en(test_en), .en(en),
                             .autozero(autozero), .decision(decision),
                             .strobe(strobe), .tone_req(tone_req), .pass(pass), .done(done),
                             .code(code));
    tone_source    tone     (.tick(tick), .enable(tone_on), .source(source));
    frontend_model frontend (.source(source), .test_en(test_en), .strobe(strobe), .code(code),
                             .rfout(rfout), .decision(decision), .tick(tick));

    // -------------------------------------------------------------------------
    // Bookkeeping of one sequence
    // -------------------------------------------------------------------------

    int          failures;
    sequence_t   mode;
    bit          in_sequence;
    bit          holding;
    int          rising_edges;
    int          falling_edges;
    logic [31:0] strobes_due;
    logic [31:0] strobes_seen;
    int          stray_strobes;
    int          tone_req_due;
    int          done_due;
    int          tone_req_rises;
    int          tone_req_edge;
    int          tone_req_error_edge;
    int          running_error_edge;
    int          code_error_edge;
    int          done_edge;
    logic        running_pass;
    logic        running_done;
    logic [6:0]  running_code;
    logic [6:0]  held_code;
    real         residual;

    // comparator offset of the part, and one strobe that decides otherwise
    real         base_offset;
    int          upset_cycle;
    real         upset_offset;
    bit          flip_autozero;
    logic        forced_decision;

    always @(posedge strobe)
        if (holding)
            stray_strobes++;
        else if (in_sequence) begin
            if (strobe !== 1'b1 || rising_edges >= 32 || !strobes_due[rising_edges]
                || strobes_seen[rising_edges])
                stray_strobes++;
            else
                strobes_seen[rising_edges] = 1'b1;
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

    // The SAR's first trial with autozero high in reset, the balance without
    function automatic logic [6:0] reset_code();
        return autozero ? MID_SCALE : BALANCE;
    endfunction

    function automatic logic [31:0] cycles(int first, int count, int step);
        logic [31:0] mask = '0;
        for (int k = 0; k < count; k++)
            mask[first + k * step] = 1'b1;
        return mask;
    endfunction

    // -------------------------------------------------------------------------
    // Tester actions
    // -------------------------------------------------------------------------

    // Outputs are read at the end of each low half, before the next rise
    task automatic tester_cycle();
        rising_edges++;
        frontend.comparator.offset = (rising_edges == upset_cycle) ? upset_offset : base_offset;
        clk = 1'b1;
        #(HALF_NS);
        falling_edges++;
        clk = 1'b0;
        #(HALF_NS);
        if (in_sequence) begin
            watch_outputs();
            if (flip_autozero && falling_edges == 1)
                autozero = ~autozero;
        end
    endtask

    function automatic void watch_outputs();
        if (falling_edges < done_due && running_error_edge == 0
            && (pass !== 1'b0 || done !== 1'b0)) begin
            running_error_edge = falling_edges;
            running_pass       = pass;
            running_done       = done;
        end
        if (falling_edges <= done_due && tone_req_error_edge == 0
            && tone_req !== (falling_edges >= tone_req_due))
            tone_req_error_edge = falling_edges;
        if (tone_req_edge == 0 && tone_req === 1'b1) begin
            tone_req_edge = falling_edges;
            held_code     = code;
        end

        // the balance code throughout the default sequence, held from
        // tone_req on in the auto-zeroed one
        if (code_error_edge == 0
            && ((^code) === 1'bx
                || (mode == DEFAULT_SEQUENCE && code !== BALANCE)
                || (tone_req_edge != 0 && code !== held_code))) begin
            code_error_edge = falling_edges;
            running_code    = code;
        end

        if (done_edge == 0 && done === 1'b1)
            done_edge = falling_edges;
    endfunction

    function automatic void set_part(real offset, real lsb);
        base_offset                 = offset;
        frontend.comparator.offset  = offset;
        frontend.detector.trim_lsb  = lsb;
        upset_cycle                 = 0;
        flip_autozero               = 1'b0;
    endfunction

    // The model's replica has no settling of its own, so the reset is held
    // for the detector's decay (20 time constants) rather than the 4 us that
    // the transistor replica needs. The default sequence has ref forced 10 mV
    // above its reading before the release, the auto-zeroed one at the
    // reading itself.
    task automatic reset_part(string name, sequence_t kind, logic tone_during_reset);
        mode                         = kind;
        in_sequence                  = 1'b0;
        rst_n                        = 1'b0;
        test_en                      = 1'b1;
        en                           = 1'b1;
        autozero                     = (kind == AUTO_ZEROED);
        tone_on                      = tone_during_reset;
        frontend.detector.threshold  = (kind == AUTO_ZEROED) ? 0.0 : THRESHOLD;
        repeat (RESET_CYCLES) tester_cycle();
        check(name, {strobe, tone_req, pass, done} === 4'b0000 && code === reset_code(),
              $sformatf("all outputs 0 and code = %b in reset", reset_code()),
              $sformatf("strobe = %b tone_req = %b pass = %b done = %b code = %b",
                        strobe, tone_req, pass, done, code));
    endtask

    task automatic release_reset();
        rising_edges        = 0;
        falling_edges       = 0;
        strobes_seen        = '0;
        stray_strobes       = 0;
        tone_req_rises      = 0;
        tone_req_edge       = 0;
        tone_req_error_edge = 0;
        running_error_edge  = 0;
        code_error_edge     = 0;
        done_edge           = 0;
        residual            = 0.0;
        if (mode == AUTO_ZEROED) begin
            tone_req_due = AZ_TONE_REQ_EDGE;
            done_due     = AZ_DONE_EDGE;
            strobes_due  = cycles(ZERO_FIRST, ZERO_STROBES, ZERO_STEP) | cycles(AZ_TONE_FIRST, STROBES, 1);
        end else begin
            tone_req_due = TONE_REQ_EDGE;
            done_due     = DONE_EDGE;
            strobes_due  = cycles(QUIET_FIRST, STROBES, 1) | cycles(TONE_FIRST, STROBES, 1);
        end
        in_sequence = 1'b1;
        rst_n       = 1'b1;
        #(HALF_NS);
    endtask

    task automatic run_until_tone_req();
        while (tone_req !== 1'b1 && falling_edges < EDGE_LIMIT)
            tester_cycle();
    endtask

    // In the auto-zeroed sequence the residual is read once det has settled
    // on the final code, before the tester's 10 mV step
    task automatic tester_pause(real pause_ns, logic start_tone);
        if (mode == AUTO_ZEROED) begin
            #(ZERO_SETTLE_NS);
            residual = frontend.det - frontend.rep + base_offset;
            frontend.detector.threshold = THRESHOLD;
        end
        if (start_tone)
            tone_on = 1'b1;
        #(pause_ns);
    endtask

    // A late tone starts after the last tone strobe has been decided
    task automatic run_until_done(logic late_tone);
        while (done !== 1'b1 && falling_edges < EDGE_LIMIT) begin
            tester_cycle();
            if (late_tone && falling_edges == done_due - 1)
                tone_on = 1'b1;
        end
    endtask

    task automatic check_sequence(string name, logic expect_pass);
        string seen;

        check(name, running_error_edge == 0,
              $sformatf("done = 0 and pass = 0 before falling edge %0d", done_due),
              $sformatf("done = %b and pass = %b at falling edge %0d",
                        running_done, running_pass, running_error_edge));
        check(name, tone_req_rises == 1 && tone_req_edge == tone_req_due && tone_req_error_edge == 0,
              $sformatf("tone_req to rise once, at falling edge %0d, and stay high", tone_req_due),
              $sformatf("%0d rises, first seen high at falling edge %0d, first wrong at %0d",
                        tone_req_rises, tone_req_edge, tone_req_error_edge));
        check(name, strobes_seen == strobes_due && stray_strobes == 0,
              $sformatf("strobes in the clock cycles of %b", strobes_due),
              $sformatf("%b and %0d other strobes", strobes_seen, stray_strobes));
        check(name, code_error_edge == 0,
              mode == AUTO_ZEROED ? "a known code, held from tone_req on" : "code = 0110100 throughout",
              $sformatf("code = %b at falling edge %0d", running_code, code_error_edge));
        if (done_edge == 0)
            seen = $sformatf("no done within %0d falling edges", EDGE_LIMIT);
        else
            seen = $sformatf("done at falling edge %0d", done_edge);
        check(name, done_edge == done_due,
              $sformatf("done to rise at falling edge %0d", done_due), seen);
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
        check(name, stray_strobes == 0 && code_error_edge == 0,
              "no strobe and no code change after done",
              $sformatf("%0d other strobes, code = %b", stray_strobes, code));
        in_sequence = 1'b0;
    endtask

    task automatic run_sequence(string name, sequence_t kind, logic expect_pass,
                                tone_plan_t plan, real pause_ns);
        reset_part(name, kind, plan == TONE_EARLY);
        release_reset();
        run_until_tone_req();
        tester_pause(pause_ns, plan == TONE_IN_PAUSE);
        run_until_done(plan == TONE_LATE);
        check_sequence(name, expect_pass);
        tone_on = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Zeroing around the model
    // -------------------------------------------------------------------------

    // A SAR in which decision 1 keeps the bit ends on the highest code whose
    // det still lies above rep, or at either end of the range
    function automatic int zeroed_code(real offset, real lsb);
        int found = $rtoi($ceil(offset / lsb + real'(BALANCE))) - 1;
        return found < 0 ? 0 : (found > LAST_CODE ? LAST_CODE : found);
    endfunction

    task automatic run_zeroing(string name, real offset, real lsb, logic expect_pass, tone_plan_t plan);
        int  expect_code;
        bit  in_range;

        // a tone during the zeroing lifts det far beyond the range
        expect_code = (plan == TONE_EARLY) ? LAST_CODE : zeroed_code(offset, lsb);
        in_range    = expect_code > 0 && expect_code < LAST_CODE;

        set_part(offset, lsb);
        run_sequence(name, AUTO_ZEROED, expect_pass, plan, TONE_WAIT_NS);
        $display("zeroing %s: offset %+.2f mV, LSB %.2f mV, code %0d, residual %+.3f mV, pass %b",
                 name, offset * 1e3, lsb * 1e3, code, residual * 1e3, pass);
        check(name, code === expect_code[6:0],
              $sformatf("code %0d after zeroing", expect_code), $sformatf("code %0d", code));
        if (in_range)
            check(name, residual > -lsb && residual < lsb,
                  $sformatf("a residual under one LSB (%.2f mV)", lsb * 1e3),
                  $sformatf("%+.3f mV", residual * 1e3));
        set_part(0.0, 0.0);
    endtask

    // -------------------------------------------------------------------------
    // One strobe deciding against the others
    // -------------------------------------------------------------------------

    task automatic run_upset(string name, sequence_t kind, int cycle, real offset, real lsb);
        set_part(offset, lsb);
        upset_cycle  = cycle;
        upset_offset = (cycle < (kind == AUTO_ZEROED ? AZ_TONE_FIRST : TONE_FIRST)) ? UPSET_V : -UPSET_V;
        run_sequence(name, kind, 1'b0, TONE_IN_PAUSE, TONE_WAIT_NS);
        set_part(0.0, 0.0);
    endtask

    // -------------------------------------------------------------------------
    // Mid-sequence drops of rst_n, test_en or en
    // -------------------------------------------------------------------------

    task automatic drop_signal(string signal);
        in_sequence = 1'b0;
        if (signal == "rst_n")
            rst_n = 1'b0;
        else if (signal == "test_en")
            test_en = 1'b0;
        else
            en = 1'b0;
    endtask

    // The strobe is masked by the reset, so a running one ends at once
    task automatic check_reset_values(string name, string where);
        check(name, {strobe, tone_req, pass, done} === 4'b0000 && code === reset_code(),
              $sformatf("all outputs 0 and code = %b at once after the drop %s", reset_code(), where),
              $sformatf("strobe = %b tone_req = %b pass = %b done = %b code = %b",
                        strobe, tone_req, pass, done, code));
    endtask

    // The tester keeps clocking while the part is held
    task automatic hold_after_drop(string name, string where, int hold_cycles);
        string seen;

        stray_strobes = 0;
        holding       = 1'b1;
        seen          = "";
        repeat (hold_cycles) begin
            clk = 1'b1;
            #(HALF_NS);
            clk = 1'b0;
            #(HALF_NS);
            if (seen == "" && ({strobe, tone_req, pass, done} !== 4'b0000 || code !== reset_code()))
                seen = $sformatf("strobe = %b tone_req = %b pass = %b done = %b code = %b",
                                 strobe, tone_req, pass, done, code);
        end
        check(name, seen == "",
              $sformatf("all outputs 0 and code = %b while held after the drop %s", reset_code(), where),
              seen);
        check(name, stray_strobes == 0,
              $sformatf("no strobe while held after the drop %s", where),
              $sformatf("%0d strobes", stray_strobes));
        holding = 1'b0;
        tone_on = 1'b0;
    endtask

    // The drop comes in the second tone strobe of the default sequence and in
    // the third zeroing strobe of the auto-zeroed one, where the code has
    // already moved off mid-scale
    task automatic run_drop(string name, sequence_t kind, string signal);
        set_part(kind == AUTO_ZEROED ? 5e-3 : 0.0, LSB_MID);
        reset_part(name, kind, 1'b0);
        release_reset();
        if (kind == AUTO_ZEROED) begin
            while (falling_edges < ZERO_FIRST + 2 * ZERO_STEP - 1)
                tester_cycle();
            check(name, code !== MID_SCALE, "a code off mid-scale before the drop",
                  $sformatf("code = %b", code));
        end else begin
            run_until_tone_req();
            tester_pause(TONE_WAIT_NS, 1'b1);
            while (falling_edges < TONE_FIRST)
                tester_cycle();
        end
        rising_edges++;
        clk = 1'b1;
        #(HALF_NS / 5.0);
        check(name, strobe === 1'b1, "a strobe running before the drop",
              $sformatf("strobe = %b", strobe));
        drop_signal(signal);
        #0.001;
        check_reset_values(name, "in a strobe");
        #(HALF_NS * 4.0 / 5.0 - 0.001);
        clk = 1'b0;
        #(HALF_NS);
        hold_after_drop(name, "in a strobe", HOLD_CYCLES);
        raise_again(name, signal, "in a strobe");

        // a full sequence after it, then a drop once pass and done are set
        run_sequence(name, kind, 1'b1, TONE_IN_PAUSE, TONE_WAIT_NS);
        check(name, pass === 1'b1 && done === 1'b1, "pass = 1 and done = 1 before the drop after done",
              $sformatf("pass = %b and done = %b", pass, done));
        drop_signal(signal);
        #0.001;
        check_reset_values(name, "after done");
        #(HALF_NS - 0.001);
        hold_after_drop(name, "after done", HOLD_CYCLES);
        raise_again(name, signal, "after done");
        set_part(0.0, 0.0);
    endtask

    // -------------------------------------------------------------------------
    // Entry into the test mode
    // -------------------------------------------------------------------------

    // en or test_en back high with rst_n still high leaves the part idle for
    // longer than a whole sequence
    task automatic raise_again(string name, string signal, string where);
        if (signal == "rst_n")
            return;
        if (signal == "test_en")
            test_en = 1'b1;
        else
            en = 1'b1;
        hold_after_drop(name, {where, ", raised again with rst_n high"}, EDGE_LIMIT);
    endtask

    // The macro in normal operation (en and test_en low, rst_n high) is taken
    // into test mode without a reset, then by the tester's pattern
    task automatic run_unarmed(string name, sequence_t kind);
        set_part(kind == AUTO_ZEROED ? 5e-3 : 0.0, LSB_MID);
        in_sequence = 1'b0;
        autozero    = (kind == AUTO_ZEROED);
        rst_n       = 1'b0;
        test_en     = 1'b0;
        en          = 1'b0;
        repeat (HOLD_CYCLES) tester_cycle();
        rst_n = 1'b1;
        repeat (HOLD_CYCLES) tester_cycle();
        test_en = 1'b1;
        en      = 1'b1;
        hold_after_drop(name, "of en and test_en, both raised with rst_n high", EDGE_LIMIT);
        run_sequence(name, kind, 1'b1, TONE_IN_PAUSE, TONE_WAIT_NS);
        set_part(0.0, 0.0);
    endtask

    // The tester's pattern drops rst_n first and raises test_en or en 1 us
    // later, under the held reset
    task automatic run_entry(string name, sequence_t kind, string signal);
        set_part(kind == AUTO_ZEROED ? 5e-3 : 0.0, LSB_MID);
        drop_signal(signal);
        repeat (HOLD_CYCLES) tester_cycle();
        rst_n = 1'b0;
        repeat (ENTRY_CYCLES) tester_cycle();
        run_sequence(name, kind, 1'b1, TONE_IN_PAUSE, TONE_WAIT_NS);
        set_part(0.0, 0.0);
    endtask

    // -------------------------------------------------------------------------
    // Unresolved decisions
    // -------------------------------------------------------------------------

    // decision is forced to x or z over the whole sequence, up to tone_req,
    // or from tone_req on, and the part must never pass
    task automatic run_unknown(string name, sequence_t kind, logic level, unknown_t phase);
        set_part(kind == AUTO_ZEROED ? 5e-3 : 0.0, LSB_MID);
        forced_decision = level;
        reset_part(name, kind, 1'b0);
        if (phase != UNKNOWN_IN_TONE)
            force decision = forced_decision;
        release_reset();
        run_until_tone_req();
        if (phase == UNKNOWN_BEFORE_TONE)
            release decision;
        else
            force decision = forced_decision;
        tester_pause(TONE_WAIT_NS, 1'b1);
        run_until_done(1'b0);
        check_sequence(name, 1'b0);
        release decision;
        tone_on = 1'b0;
        set_part(0.0, 0.0);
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

        frontend.core.a1         = CORE_A1;
        frontend.core.a3         = CORE_A3;
        frontend.core.nf_db      = CORE_NF_DB;
        frontend.buffer.a1       = BUFFER_A1;
        frontend.buffer.a3       = BUFFER_A3;
        frontend.detector.power  = DETECTOR_POWER;
        frontend.detector.scale  = DETECTOR_SCALE;
        frontend.detector.tau_ns = DETECTOR_TAU_NS;
        tone.level_dbm           = TONE_DBM;
        set_part(0.0, 0.0);

        // default sequence
        run_sequence("a (healthy part)", DEFAULT_SEQUENCE, 1'b1, TONE_IN_PAUSE, TONE_WAIT_NS);

        frontend.core.a1 = CORE_A1 * $pow(10.0, -LOW_GAIN_DB / 20.0);
        run_sequence("b (gain 8 dB low)", DEFAULT_SEQUENCE, 1'b0, TONE_IN_PAUSE, TONE_WAIT_NS);
        frontend.core.a1 = CORE_A1;

        run_sequence("c (no tone)", DEFAULT_SEQUENCE, 1'b0, TONE_NEVER, TONE_WAIT_NS);
        run_sequence("d (late tone)", DEFAULT_SEQUENCE, 1'b0, TONE_LATE, TONE_WAIT_NS);
        run_drop("e (rst_n dropped)", DEFAULT_SEQUENCE, "rst_n");
        run_drop("f (test_en dropped)", DEFAULT_SEQUENCE, "test_en");
        run_sequence("g (long pause)", DEFAULT_SEQUENCE, 1'b1, TONE_IN_PAUSE, 100 * 2.0 * HALF_NS);
        run_sequence("h (tone from the start)", DEFAULT_SEQUENCE, 1'b0, TONE_EARLY, TONE_WAIT_NS);
        run_drop("i (en dropped)", DEFAULT_SEQUENCE, "en");

        for (int k = 0; k < STROBES; k++) begin
            run_upset($sformatf("j%0d (quiet strobe %0d decides 1)", k + 1, k + 1),
                      DEFAULT_SEQUENCE, QUIET_FIRST + k, 0.0, 0.0);
            run_upset($sformatf("k%0d (tone strobe %0d decides 0)", k + 1, k + 1),
                      DEFAULT_SEQUENCE, TONE_FIRST + k, 0.0, 0.0);
        end

        set_part(0.0, 0.0);
        flip_autozero = 1'b1;
        run_sequence("l (autozero raised after the first edge)", DEFAULT_SEQUENCE, 1'b1,
                     TONE_IN_PAUSE, TONE_WAIT_NS);
        set_part(0.0, 0.0);

        // auto-zeroed sequence, offsets inside the trim's range
        run_zeroing("m (offset +5 mV)", 5e-3, LSB_MID, 1'b1, TONE_IN_PAUSE);
        run_zeroing("n (offset -5 mV)", -5e-3, LSB_MID, 1'b1, TONE_IN_PAUSE);
        run_zeroing("o (offset +11 mV, small LSB)", 11e-3, LSB_LOW, 1'b1, TONE_IN_PAUSE);
        run_zeroing("p (offset -7.4 mV, small LSB)", -7.4e-3, LSB_LOW, 1'b1, TONE_IN_PAUSE);
        run_zeroing("q (offset +0.1 mV, large LSB)", 0.1e-3, LSB_HIGH, 1'b1, TONE_IN_PAUSE);
        run_zeroing("r (offset +5 mV, no tone)", 5e-3, LSB_MID, 1'b0, TONE_NEVER);
        run_zeroing("s (offset -5 mV, no tone)", -5e-3, LSB_MID, 1'b0, TONE_NEVER);
        run_zeroing("t (offset -5 mV, late tone)", -5e-3, LSB_MID, 1'b0, TONE_LATE);

        // beyond the range the code pins and the part fails with the tone
        run_zeroing("u (offset +16 mV)", 16e-3, LSB_MID, 1'b0, TONE_IN_PAUSE);
        run_zeroing("v (offset -12 mV)", -12e-3, LSB_MID, 1'b0, TONE_IN_PAUSE);
        run_zeroing("w (tone from the start)", 0.1e-3, LSB_MID, 1'b0, TONE_EARLY);

        frontend.core.a1 = CORE_A1 * $pow(10.0, -LOW_GAIN_DB / 20.0);
        run_zeroing("x (gain 8 dB low)", 5e-3, LSB_MID, 1'b0, TONE_IN_PAUSE);
        frontend.core.a1 = CORE_A1;

        for (int k = 0; k < STROBES; k++)
            run_upset($sformatf("y%0d (zeroed, tone strobe %0d decides 0)", k + 1, k + 1),
                      AUTO_ZEROED, AZ_TONE_FIRST + k, 5e-3, LSB_MID);

        run_drop("z1 (zeroed, en dropped)", AUTO_ZEROED, "en");
        run_drop("z2 (zeroed, rst_n dropped)", AUTO_ZEROED, "rst_n");

        set_part(-5e-3, LSB_MID);
        flip_autozero = 1'b1;
        run_sequence("z3 (zeroed, autozero dropped after the first edge)", AUTO_ZEROED, 1'b1,
                     TONE_IN_PAUSE, TONE_WAIT_NS);
        set_part(0.0, 0.0);

        // entry into the test mode
        run_entry("z4 (test_en raised 1 us into the reset)", DEFAULT_SEQUENCE, "test_en");
        run_entry("z5 (en raised 1 us into the reset)", DEFAULT_SEQUENCE, "en");
        run_entry("z6 (zeroed, test_en raised 1 us into the reset)", AUTO_ZEROED, "test_en");
        run_entry("z7 (zeroed, en raised 1 us into the reset)", AUTO_ZEROED, "en");
        run_unarmed("z8 (en and test_en raised with rst_n high)", DEFAULT_SEQUENCE);
        run_unarmed("z9 (zeroed, en and test_en raised with rst_n high)", AUTO_ZEROED);

        // unresolved decisions never pass the part
        run_unknown("z10 (decision x throughout)", DEFAULT_SEQUENCE, 1'bx, UNKNOWN_THROUGHOUT);
        run_unknown("z11 (decision x in the quiet strobes)", DEFAULT_SEQUENCE, 1'bx, UNKNOWN_BEFORE_TONE);
        run_unknown("z12 (decision x in the tone strobes)", DEFAULT_SEQUENCE, 1'bx, UNKNOWN_IN_TONE);
        run_unknown("z13 (decision floating throughout)", DEFAULT_SEQUENCE, 1'bz, UNKNOWN_THROUGHOUT);
        run_unknown("z14 (zeroed, decision x throughout)", AUTO_ZEROED, 1'bx, UNKNOWN_THROUGHOUT);
        run_unknown("z15 (zeroed, decision x in the zeroing)", AUTO_ZEROED, 1'bx, UNKNOWN_BEFORE_TONE);
        run_unknown("z16 (zeroed, decision x in the tone strobes)", AUTO_ZEROED, 1'bx, UNKNOWN_IN_TONE);
        run_unknown("z17 (zeroed, decision floating in the tone strobes)", AUTO_ZEROED, 1'bz, UNKNOWN_IN_TONE);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
