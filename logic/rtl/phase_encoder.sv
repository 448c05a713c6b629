// =============================================================================
// phase_encoder.sv   phase code to DAC steering and signs
// =============================================================================
`timescale 1ns / 1ps

// Outputs are registered so that every steer and sign line moves on one edge.
// Steering bit K sends DAC group K (a, 1/2 - a, 1/2 of the tail) to the I cell.
module phase_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code,
    output logic [2:0] steer,
    output logic       sign_i,
    output logic       sign_q
);

    logic [2:0] position;
    logic [2:0] steer_next;
    logic       sign_i_next;
    logic       sign_q_next;

    // Odd quadrant and position within it
    assign position = code[2:0];

    always_comb begin
        case (position)
            3'b0_00: steer_next = 3'b111;
            3'b0_01: steer_next = 3'b110;
            3'b0_10: steer_next = 3'b100;
            3'b0_11: steer_next = 3'b001;
            3'b1_00: steer_next = 3'b000;
            3'b1_01: steer_next = 3'b001;
            3'b1_10: steer_next = 3'b100;
            default: steer_next = 3'b110;
        endcase
    end

    // Quadrant signs, 1 for a negative weight
    assign sign_i_next = code[3] ^ code[2];
    assign sign_q_next = code[3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            steer  <= 3'b111;
            sign_i <= 1'b0;
            sign_q <= 1'b0;
        end else begin
            steer  <= steer_next;
            sign_i <= sign_i_next;
            sign_q <= sign_q_next;
        end
    end

endmodule
