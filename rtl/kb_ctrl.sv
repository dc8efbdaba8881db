// Conversion sequencer, decision register and test stream of the kirbeta ADC.

`timescale 1ns / 1ps

module kb_ctrl #(
    parameter int PRESET = 8,  // cycles of preset after reset, 1 or more
    parameter int SKIP   = 1   // conversions hidden after reset
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        cmp,
    output logic        ph_s,
    output logic        ph_1,
    output logic        ph_2,
    output logic        stb_en,
    output logic        preset,
    output logic [23:0] code,
    output logic        valid,
    output logic        tdo,
    output logic        tvalid
);

    localparam int LAST = 24;
    localparam int SKIP_BITS = (SKIP > 0) ? $clog2(SKIP + 1) : 1;
    localparam int PRESET_BITS = (PRESET > 1) ? $clog2(PRESET) : 1;

    logic [4:0]           cycle;     // 0 samples, 1 to 24 decide
    logic [SKIP_BITS-1:0] skipped;   // finished conversions not shown
    logic [PRESET_BITS-1:0] held;    // preset cycles done
    logic [23:0]          decisions; // b1 ends in bit 23
    logic                 rise_1, fall_1, fall_2, rise_2;

    logic last_cycle, finished, settled, decide_next, deciding;

    assign last_cycle  = (cycle == 5'(LAST));
    assign finished    = last_cycle;
    assign settled     = (skipped == SKIP_BITS'(SKIP));
    assign decide_next = !last_cycle;
    assign deciding    = (cycle != 5'd0);

    // CYCLE COUNT
    // Reset parks the loop in sample, so node i follows the input and the follower's gate is
    // never left floating; the first rising edge after reset starts cycle 1. Preset lasts
    // PRESET rising edges from the release of reset, however short the reset was, while the
    // loop already runs, so the level servo's preset path sees the real load of the Cs plates.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            preset  <= 1'b1;
            held    <= '0;
            cycle   <= 5'd0;
            ph_s    <= 1'b1;
            skipped <= '0;
        end else begin
            if (preset)
                held <= held + 1'b1;
            if (held == PRESET_BITS'(PRESET - 1))
                preset <= 1'b0;
            ph_s   <= last_cycle;
            cycle  <= decide_next ? cycle + 5'd1 : 5'd0;
            if (finished && !settled)
                skipped <= skipped + 1'b1;
        end
    end

    // DUAL-EDGE PHASES
    // Each phase is the exclusive-or of a rising-edge and a falling-edge register, so
    // every output edge comes from one register changing and cannot glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_1 <= 1'b0;
            rise_2 <= 1'b0;
        end else begin
            rise_1 <= fall_1 ^ decide_next;
            rise_2 <= fall_2;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_1 <= 1'b0;
            fall_2 <= 1'b0;
        end else begin
            fall_1 <= rise_1;
            fall_2 <= rise_2 ^ deciding;
        end
    end

    assign ph_1   = rise_1 ^ fall_1;
    assign ph_2   = rise_2 ^ fall_2;
    assign stb_en = ph_1;

    // DECISION SHIFT REGISTER
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            decisions <= '0;
        else if (deciding)
            decisions <= {decisions[22:0], cmp};
    end

    // CODE AND VALID
    // The code register loads only when valid pulses, so code stays 0 during the
    // settling guard.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= finished && settled;
            if (finished && settled)
                code <= decisions;
        end
    end

    // TEST STREAM
    // The frame starts one cycle after valid and fills cycles 1 to 24, while code still
    // holds the bits: tdo carries code[24 - k] in cycle k. It starts only if test_mode
    // is high at its first edge and stops when test_mode falls.
    logic frame_next;

    always_comb begin
        if (cycle == 5'd0)
            frame_next = test_mode && valid;
        else
            frame_next = test_mode && tvalid && !last_cycle;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tvalid <= 1'b0;
            tdo    <= 1'b0;
        end else begin
            tvalid <= frame_next;
            if (frame_next || tdo)
                tdo <= frame_next && code[5'd23 - cycle];
        end
    end

endmodule
