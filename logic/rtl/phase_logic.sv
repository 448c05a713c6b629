// =============================================================================
// phase_logic.sv   code register and encoder of the phase shifter
// =============================================================================
`timescale 1ns / 1ps

module phase_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] code,
    output logic [2:0] steer,
    output logic       sign_i,
    output logic       sign_q
);

    logic [3:0] code_q;

    phase_register #(.CODE_BITS(4)) register (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (load),
        .code   (code),
        .code_q (code_q)
    );

    phase_encoder encoder (
        .clk    (clk),
        .rst_n  (rst_n),
        .code   (code_q),
        .steer  (steer),
        .sign_i (sign_i),
        .sign_q (sign_q)
    );

endmodule
