// =============================================================================
// reset_tb.sv           reset test of the sequencer outputs
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_NS        = 25.0;         // 20 MHz
    localparam int  TRIALS         = 24;
    localparam int  SEQUENCE_EDGES = 32;
    localparam int  SEED           = 7;

    localparam logic [6:0] MID_SCALE = 7'b1000000;
    localparam logic [6:0] BALANCE   = 7'b0110100;

    logic       clk;
    logic       rst_n;
    logic       test_en;
    logic       en;
    logic       autozero;
    logic       decision;
    logic       strobe;
    logic       tone_req;
    logic       pass;
    logic       done;
    logic [6:0] code;

    sequencer dut (.clk(clk), .rst_n(rst_n), .test_en(test_en), .en(en), .autozero(autozero),
                   .decision(decision), .strobe(strobe), .tone_req(tone_req), .pass(pass),
                   .done(done), .code(code));

    integer seed            = SEED;
    int     unknown_outputs = 0;
    bit     healthy_part;

    // -------------------------------------------------------------------------
    // Random levels and checks
    // -------------------------------------------------------------------------

    function automatic logic any_level();
        case ($unsigned($random(seed)) % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic known_level();
        return $unsigned($random(seed)) % 2;
    endfunction

    typedef enum {CHECK_NONE, CHECK_KNOWN, CHECK_RESET} check_t;

    // Counts every output bit that is x or z, or off its reset value if one
    // is due
    function automatic void check_outputs(check_t mode);
        logic [10:0] outputs;
        logic [10:0] reset_values;
        if (mode == CHECK_NONE)
            return;
        outputs      = {strobe, tone_req, pass, done, code};
        reset_values = {4'b0000, autozero ? MID_SCALE : BALANCE};
        for (int k = 0; k < 11; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                unknown_outputs++;
            else if (mode == CHECK_RESET && outputs[k] !== reset_values[k])
                unknown_outputs++;
    endfunction

    // A healthy part decides 0 without the tone and 1 with it, which leaves
    // pass unknown if a flop behind it missed the reset. Decisions change
    // while clk is low, as the comparator's latch would.
    task automatic clock_cycle(check_t mode);
        clk = 1'b1;
        #(HALF_NS);
        check_outputs(mode);
        clk = 1'b0;
        decision = healthy_part ? tone_req : any_level();
        #(HALF_NS);
        check_outputs(mode);
    endtask

    // -------------------------------------------------------------------------
    // Trials
    // -------------------------------------------------------------------------

    function automatic logic mostly_high();
        return ($unsigned($random(seed)) % 4 == 0) ? any_level() : 1'b1;
    endfunction

    // Random inputs, x and z included, run the sequencer away from its
    // reset state before the tester takes the part into reset
    task automatic scramble();
        repeat (4 + $unsigned($random(seed)) % 24) begin
            clk      = ($unsigned($random(seed)) % 8 == 0) ? any_level() : (clk === 1'b1 ? 1'b0 : 1'b1);
            rst_n    = mostly_high();
            test_en  = mostly_high();
            en       = mostly_high();
            autozero = any_level();
            decision = any_level();
            #($unsigned($random(seed)) % 40 + 1);
        end
    endtask

    // The first trial starts at power-up with every input unknown, the others
    // from a scrambled state. The outputs are checked from the moment rst_n
    // falls, whatever clk does, because the reset masks the strobe while the
    // kit's clock gate still holds an unknown enable.
    typedef enum {HOLD_NONE, HOLD_TEST_EN, HOLD_EN} hold_t;

    task automatic trial(hold_t hold, logic zeroed, bit power_up);
        if (power_up)
            #(HALF_NS);
        else
            scramble();

        rst_n    = 1'b0;
        test_en  = hold != HOLD_TEST_EN;
        en       = hold != HOLD_EN;
        autozero = zeroed;
        #0.001;
        check_outputs(CHECK_RESET);
        #(HALF_NS);
        check_outputs(CHECK_RESET);
        clk = known_level();
        #(HALF_NS);
        check_outputs(CHECK_RESET);
        repeat (2 + $unsigned($random(seed)) % 6)
            clock_cycle(CHECK_RESET);

        // release with clk low, as the tester's pattern does
        rst_n = 1'b1;
        #(HALF_NS);
        check_outputs(CHECK_RESET);

        // A held input raised after the release leaves the part idle, and the
        // tester then raises it under a second reset
        if (hold != HOLD_NONE) begin
            repeat (2 + $unsigned($random(seed)) % 4)
                clock_cycle(CHECK_RESET);
            test_en = 1'b1;
            en      = 1'b1;
            #(HALF_NS);
            check_outputs(CHECK_RESET);
            repeat (SEQUENCE_EDGES)
                clock_cycle(CHECK_RESET);

            rst_n   = 1'b0;
            test_en = hold != HOLD_TEST_EN;
            en      = hold != HOLD_EN;
            repeat (2 + $unsigned($random(seed)) % 4)
                clock_cycle(CHECK_RESET);
            test_en = 1'b1;
            en      = 1'b1;
            repeat (2 + $unsigned($random(seed)) % 4)
                clock_cycle(CHECK_RESET);
            rst_n = 1'b1;
            #(HALF_NS);
            check_outputs(CHECK_RESET);
        end

        // a sequence to done and beyond
        repeat (SEQUENCE_EDGES)
            clock_cycle(CHECK_KNOWN);
    endtask

    initial begin
        for (int index = 0; index < TRIALS; index++) begin
            healthy_part = index % 4 < 2;
            trial(hold_t'(index % 3), (index / 3) % 2, index == 0);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
