`timescale 1ps / 1ps

// leoretain_ctrl on the real-number model of the analog side, for the logic's
// benches. Every net between the two is brought out, so the benches can check
// the controls that the logic sends to the analog blocks.
module leoretain_macro_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ret,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    output logic        pre_b,
    output logic        wen,
    output logic [15:0] wd,
    output logic [15:0] wdb,
    output logic        samp,
    output logic        sae,
    output logic        foot,
    output logic [15:0] wen_row,
    output logic [15:0] ren_row,
    output logic        rep_wen,
    output logic        rep_ren,
    output logic [15:0] sa_q,
    output logic        pre_fb,
    output logic        rep_wwl,
    output logic        rep_rwl
);

  leoretain_ctrl u_ctrl (.*);

  leoretain_model u_model (.*);

endmodule
