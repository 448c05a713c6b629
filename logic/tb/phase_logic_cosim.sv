// =============================================================================
// phase_logic_cosim.sv   scalar-port wrapper for ngspice d_cosim
// =============================================================================
`timescale 1ns / 1ps

// ngspice 45 d_cosim with Icarus dropped output changes that arrived within a
// few picoseconds of each other, so the outputs leave here 20 ps apart. The
// skew is a testbench artifact: the encoder's registers still move on one edge.
module phase_logic_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic load,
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
        .code   ({code3, code2, code1, code0}),
        .steer  (steer),
        .sign_i (sign_i_reg),
        .sign_q (sign_q_reg)
    );

    assign #0.020 steer2 = steer[2];
    assign #0.040 steer1 = steer[1];
    assign #0.060 steer0 = steer[0];
    assign #0.080 sign_i = sign_i_reg;
    assign #0.100 sign_q = sign_q_reg;

endmodule
