// Self-checking bench of kb_ctrl and its d_cosim wrapper.

`timescale 1ns / 1ps

module kb_ctrl_tb;

    localparam int HALF = 400;     // ns, 1.25 MHz clock
    localparam int PRESET = 8;     // defaults of kb_ctrl
    localparam int SKIP = 1;
    localparam int RUN_A = SKIP + 6;  // conversions before the mid-run reset
    localparam int RUN_B = 5;      // conversions after it

    logic clk = 1'b0;
    logic rst_n;
    logic test_mode = 1'b0;
    logic cmp = 1'b0;

    int passed = 0;
    int failed = 0;
    int unknown_after_reset = 0;

    // DEVICES
    logic [23:0] code, code_fast;
    logic ph_s, ph_1, ph_2, stb_en, preset, valid, tdo, tvalid;
    logic ph_s_fast, ph_1_fast, ph_2_fast, stb_en_fast, preset_fast, valid_fast, tdo_fast, tvalid_fast;
    logic [31:0] dout;

    kb_ctrl dut (
        .clk, .rst_n, .test_mode, .cmp,
        .ph_s, .ph_1, .ph_2, .stb_en, .preset, .code, .valid, .tdo, .tvalid
    );

    kb_ctrl #(.PRESET(PRESET), .SKIP(0)) dut_fast (
        .clk, .rst_n, .test_mode, .cmp,
        .ph_s(ph_s_fast), .ph_1(ph_1_fast), .ph_2(ph_2_fast), .stb_en(stb_en_fast),
        .preset(preset_fast), .code(code_fast), .valid(valid_fast), .tdo(tdo_fast),
        .tvalid(tvalid_fast)
    );

    kb_ctrl_cosim wrapper (.din({test_mode, rst_n, cmp, clk}), .dout);

    always #HALF clk = ~clk;

    // CHECKS
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 40)
                $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    function automatic logic [31:0] packed_outputs();
        return {tvalid, tdo, valid, code, preset, stb_en, ph_2, ph_1, ph_s};
    endfunction

    task automatic check_known(input string when);
        logic [31:0] all_out;
        all_out = packed_outputs();
        if ($isunknown(all_out) || $isunknown(dout) ||
            $isunknown({code_fast, ph_s_fast, ph_1_fast, ph_2_fast, stb_en_fast,
                        preset_fast, valid_fast, tdo_fast, tvalid_fast}))
            unknown_after_reset++;
        check(!$isunknown(all_out), $sformatf("outputs known %s (%b)", when, all_out));
        check(!$isunknown(dout), $sformatf("wrapper outputs known %s", when));
        check(all_out == 32'h11, $sformatf("reset values %s (%h)", when, all_out));
        check(dout == 32'h11, $sformatf("wrapper reset values %s (%h)", when, dout));
        check({ph_s_fast, ph_1_fast, ph_2_fast, stb_en_fast, preset_fast, valid_fast,
               tdo_fast, tvalid_fast, code_fast} === {4'b1000, 1'b1, 3'b000, 24'h0},
              $sformatf("reset values of the SKIP=0 device %s", when));
    endtask

    // EDGE AND GLITCH MONITOR
    // Outputs may change only at the clock edge their timing allows (or on reset),
    // and at most once in a time step (zero-delay glitches show as two changes).
    time last_rise = -1, last_fall = -1, last_reset = -1;

    always @(posedge clk) last_rise = $time;
    always @(negedge clk) last_fall = $time;
    always @(negedge rst_n) last_reset = $time;

    typedef enum {RISE_ONLY, PH1_TIMING, PH2_TIMING} timing_t;

    task automatic edge_check(input string name, input logic value, inout time last_change,
                              input timing_t timing);
        bit at_rise, at_fall, ok;
        if ($time != last_reset && $time != 0) begin
            check($time != last_change, $sformatf("%s changed twice in one step", name));
            last_change = $time;
            at_rise = ($time == last_rise);
            at_fall = ($time == last_fall);
            case (timing)
                RISE_ONLY:  ok = at_rise;
                PH1_TIMING: ok = value ? at_rise : at_fall;
                PH2_TIMING: ok = value ? at_fall : at_rise;
            endcase
            check(ok, $sformatf("%s went %b off its clock edge", name, value));
        end
    endtask

    time t_ph_s = -1, t_ph_1 = -1, t_ph_2 = -1, t_stb = -1, t_preset = -1;
    time t_valid = -1, t_tdo = -1, t_tvalid = -1, t_code = -1;

    always @(ph_s)   edge_check("ph_s", ph_s, t_ph_s, RISE_ONLY);
    always @(ph_1)   edge_check("ph_1", ph_1, t_ph_1, PH1_TIMING);
    always @(ph_2)   edge_check("ph_2", ph_2, t_ph_2, PH2_TIMING);
    always @(stb_en) edge_check("stb_en", stb_en, t_stb, PH1_TIMING);
    always @(preset) edge_check("preset", preset, t_preset, RISE_ONLY);
    always @(valid)  edge_check("valid", valid, t_valid, RISE_ONLY);
    always @(tdo)    edge_check("tdo", tdo, t_tdo, RISE_ONLY);
    always @(tvalid) edge_check("tvalid", tvalid, t_tvalid, RISE_ONLY);
    always @(code)   edge_check("code", 1'b0, t_code, RISE_ONLY);

    // REFERENCE STATE
    // Bit 23 of a pattern is b1, the decision of cycle 1.
    logic [23:0] pattern [0:63];
    int conversion;               // 1 for the first conversion after reset
    int edges;                    // rising edges since the release of reset
    logic [23:0] expect_code, expect_code_fast;
    bit expect_valid, expect_valid_fast;
    bit frame;                    // test frame expected in this conversion
    bit frame_fast;
    int valid_pulses, frame_bits;

    initial begin
        for (int i = 0; i < 64; i++)
            pattern[i] = 24'(32'h9e3779b9 * (i + 1) ^ (i << 17));
        pattern[3] = 24'hd00001;  // asymmetric: a reversed order reads 0x80000b
    end

    task automatic restart_reference();
        conversion = 0;
        edges = 0;
        expect_code = '0;
        expect_code_fast = '0;
        expect_valid = 0;
        expect_valid_fast = 0;
        frame = 0;
        frame_fast = 0;
    endtask

    // One conversion: 25 cycles, cmp set 50 ns into each cycle, checks at the middle of
    // each half. tm_cycle is the cycle at whose middle test_mode is driven to tm_level
    // (-1 for none). The first conversion after reset starts at cycle 1, because reset
    // itself holds the loop in sample.
    task automatic convert(input int tm_cycle, input bit tm_level);
        logic [23:0] bits, previous;
        bit settled, settled_fast;
        conversion++;
        bits = pattern[conversion % 64];
        previous = pattern[(conversion - 1) % 64];
        settled = (conversion - 1) > SKIP;
        settled_fast = (conversion - 1) > 0;

        for (int k = (conversion == 1) ? 1 : 0; k <= 24; k++) begin
            @(posedge clk);
            edges++;

            // reference at the edge that starts cycle k
            if (k == 0) begin
                expect_valid = (conversion > 1) && settled;
                expect_valid_fast = (conversion > 1) && settled_fast;
                if (expect_valid)
                    expect_code = previous;
                if (expect_valid_fast)
                    expect_code_fast = previous;
                frame = 0;
                frame_fast = 0;
            end else begin
                if (k == 1) begin
                    frame = test_mode && expect_valid;
                    frame_fast = test_mode && expect_valid_fast;
                end else begin
                    frame = frame && test_mode;
                    frame_fast = frame_fast && test_mode;
                end
                expect_valid = 0;
                expect_valid_fast = 0;
            end

            #50;
            cmp = (k >= 1) ? bits[24 - k] : ~bits[23];

            // middle of the high half
            #(HALF / 2 - 50);
            check(ph_s == (k == 0), $sformatf("ph_s in cycle %0d (high half)", k));
            check(ph_1 == (k >= 1), $sformatf("ph_1 in cycle %0d (high half)", k));
            check(ph_2 == 1'b0, $sformatf("ph_2 in cycle %0d (high half)", k));
            check(stb_en == ph_1, $sformatf("stb_en in cycle %0d (high half)", k));
            check(preset == (edges < PRESET),
                  $sformatf("preset %b after %0d rising edges", preset, edges));
            check(preset_fast == preset, "preset independent of SKIP");
            check(valid == expect_valid,
                  $sformatf("valid in cycle %0d of conversion %0d", k, conversion));
            check(code == expect_code,
                  $sformatf("code %h, expected %h (conversion %0d)", code, expect_code, conversion));
            check(tvalid == frame, $sformatf("tvalid in cycle %0d", k));
            check(tdo == (frame && previous[24 - k]),
                  $sformatf("tdo in cycle %0d of conversion %0d", k, conversion));
            check(valid_fast == expect_valid_fast, $sformatf("SKIP=0 valid in cycle %0d", k));
            check(code_fast == expect_code_fast, $sformatf("SKIP=0 code in cycle %0d", k));
            check(tvalid_fast == frame_fast, $sformatf("SKIP=0 tvalid in cycle %0d", k));
            check(tdo_fast == (frame_fast && previous[24 - k]),
                  $sformatf("SKIP=0 tdo in cycle %0d", k));
            check(dout === packed_outputs(), $sformatf("wrapper dout in cycle %0d", k));
            if (valid)
                valid_pulses++;
            if (tvalid)
                frame_bits++;
            if (k == 0 && expect_valid)
                check(code[23] == previous[23], "b1 in code[23]");

            // middle of the low half
            #(HALF);
            check(ph_s == (k == 0), $sformatf("ph_s in cycle %0d (low half)", k));
            check(ph_1 == 1'b0, $sformatf("ph_1 in cycle %0d (low half)", k));
            check(ph_2 == (k >= 1), $sformatf("ph_2 in cycle %0d (low half)", k));
            check(stb_en == 1'b0, $sformatf("stb_en in cycle %0d (low half)", k));
            check(valid == expect_valid, $sformatf("valid in cycle %0d (low half)", k));
            check(tvalid == frame, $sformatf("tvalid in cycle %0d (low half)", k));
            check(ph_1_fast == ph_1 && ph_2_fast == ph_2 && ph_s_fast == ph_s,
                  "phases independent of SKIP");
            check(dout === packed_outputs(), $sformatf("wrapper dout in cycle %0d (low half)", k));

            if (k == tm_cycle)
                test_mode = tm_level;
        end
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 0, " ns", 0);
        restart_reference();
        valid_pulses = 0;
        frame_bits = 0;

        // reset and the first conversions with test_mode low
        // rst_n starts unknown and falls after time 0, so the reset edge is not lost in a
        // race with the start of the always blocks.
        #0.5;
        rst_n = 1'b0;
        #0.5;
        check_known("in reset");
        #(3 * HALF - 1 - HALF / 2);           // 1000 ns, clock low
        rst_n = 1'b1;
        #1;
        check_known("after reset release");
        check(preset == 1'b1, "preset held until the first rising edge");

        repeat (SKIP + 1) convert(-1, 0);
        check(valid_pulses == 0 && code == 0, "no valid and no code in the guard");
        convert(-1, 0);
        check(valid_pulses == 1,
              $sformatf("one valid pulse in conversion %0d (%0d)", SKIP + 2, valid_pulses));
        check(frame_bits == 0, "no test stream with test_mode low");

        // test_mode rises mid-frame: no partial frame, then full frames
        convert(10, 1);
        check(frame_bits == 0, "no partial frame after test_mode rises mid-frame");
        convert(-1, 1);
        check(frame_bits == 24, $sformatf("24-cycle frame (%0d)", frame_bits));

        // test_mode falls mid-frame: the frame ends
        frame_bits = 0;
        convert(8, 0);
        check(frame_bits == 8, $sformatf("frame ends when test_mode falls (%0d)", frame_bits));
        convert(-1, 0);
        check(valid_pulses == RUN_A - SKIP - 1,
              $sformatf("one valid pulse per settled conversion (%0d)", valid_pulses));

        // asynchronous reset in the middle of a conversion
        @(posedge clk);
        repeat (12) @(posedge clk);
        #(HALF + HALF / 2);
        rst_n = 1'b0;
        #1;
        check_known("after reset in mid-conversion");
        #(HALF);
        rst_n = 1'b1;
        #1;
        check_known("after the second reset release");

        // the guard applies again after reset
        restart_reference();
        valid_pulses = 0;
        frame_bits = 0;
        test_mode = 1'b1;
        repeat (RUN_B) convert(-1, 1);
        check(valid_pulses == RUN_B - SKIP - 1,
              $sformatf("valid pulses after the second reset (%0d)", valid_pulses));
        check(frame_bits == 24 * (RUN_B - SKIP - 1),
              $sformatf("test frames after the second reset (%0d)", frame_bits));

        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $display("kb_ctrl bench: %0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknown_after_reset != 0)
            $fatal(1, "kb_ctrl bench failed");
        $finish;
    end

endmodule
