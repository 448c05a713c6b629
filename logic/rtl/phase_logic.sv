// =============================================================================
// phase_logic.sv   code register and encoder of the phase shifter
// =============================================================================
`timescale 1ns / 1ps

module phase_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       pd,
    input  logic [3:0] code,
    output logic [2:0] steer,
    output logic       sign_i,
    output logic       sign_q
);

    logic [3:0] code_q;
    logic       gated_clk;

    // The code is held through power-down, when the gate stops the clock
    phase_clock_gate clock_gate (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .load      (load),
        .gated_clk (gated_clk)
    );

    phase_register #(.CODE_BITS(4)) register (
        .clk    (gated_clk),
        .rst_n  (rst_n),
        .load   (load),
        .code   (code),
        .code_q (code_q)
    );

    phase_encoder encoder (
        .clk    (gated_clk),
        .rst_n  (rst_n),
        .code   (code_q),
        .steer  (steer),
        .sign_i (sign_i),
        .sign_q (sign_q)
    );

endmodule
