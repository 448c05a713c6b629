// =============================================================================
// phase_register.sv   phase code register with load and reset
// =============================================================================
`timescale 1ns / 1ps

module phase_register #(
    parameter int CODE_BITS = 4
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 load,
    input  logic [CODE_BITS-1:0] code,
    output logic [CODE_BITS-1:0] code_q
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= '0;
        else if (load)
            code_q <= code;
    end

endmodule
