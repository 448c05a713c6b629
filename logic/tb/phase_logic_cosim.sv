// =============================================================================
// phase_logic_cosim.sv   scalar-port wrapper for ngspice d_cosim
// =============================================================================
`timescale 1ns / 1ps

// ngspice 45 d_cosim with Icarus dropped output changes that arrived together
// or within a few tens of picoseconds, so the outputs leave here 200 ps apart.
// The skew is a testbench artifact: the encoder's registers move on one edge.
module phase_logic_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic load,
    input  logic pd,
    input  logic code3,
    input  logic code2,
    input  logic code1,
    input  logic code0,
    output wire  steer2,
    output wire  steer1,
    output wire  steer0,
    output wire  sign_i,
    output wire  sign_q
);

    logic [2:0] steer;
    logic       sign_i_reg;
    logic       sign_q_reg;

    phase_logic logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (load),
        .pd     (pd),
        .code   ({code3, code2, code1, code0}),
        .steer  (steer),
        .sign_i (sign_i_reg),
        .sign_q (sign_q_reg)
    );

    assign #0.2 steer2 = steer[2];
    assign #0.4 steer1 = steer[1];
    assign #0.6 steer0 = steer[0];
    assign #0.8 sign_i = sign_i_reg;
    assign #1.0 sign_q = sign_q_reg;

endmodule
