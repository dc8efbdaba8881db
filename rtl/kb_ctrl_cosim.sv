// Single-vector wrapper of kb_ctrl for ngspice's d_cosim.

`timescale 1ns / 1ps

// The Icarus shim maps each vector MSB first: in a d_cosim instance
// "a1 [test_mode rst_n cmp clk] [tvalid tdo valid code23 ... code0 preset stb_en ph_2 ph_1 ph_s] model"
// the first node of each list is bit 3 of din and bit 31 of dout.
// The shim passes at most 32 bits a port, so dout must not grow.
module kb_ctrl_cosim #(
    parameter int PRESET = 8,
    parameter int SKIP   = 1
) (
    input  logic [3:0]  din,  // {test_mode, rst_n, cmp, clk}
    output logic [31:0] dout  // {tvalid, tdo, valid, code[23:0], preset, stb_en, ph_2, ph_1, ph_s}
);

    logic [23:0] code;
    logic        ph_s, ph_1, ph_2, stb_en, preset, valid, tdo, tvalid;

    kb_ctrl #(.PRESET(PRESET), .SKIP(SKIP)) ctrl (
        .clk       (din[0]),
        .rst_n     (din[2]),
        .test_mode (din[3]),
        .cmp       (din[1]),
        .ph_s      (ph_s),
        .ph_1      (ph_1),
        .ph_2      (ph_2),
        .stb_en    (stb_en),
        .preset    (preset),
        .code      (code),
        .valid     (valid),
        .tdo       (tdo),
        .tvalid    (tvalid)
    );

    assign dout = {tvalid, tdo, valid, code, preset, stb_en, ph_2, ph_1, ph_s};

endmodule
