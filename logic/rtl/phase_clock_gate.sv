// =============================================================================
// phase_clock_gate.sv   register clock gate for power-down
// =============================================================================
`timescale 1ns / 1ps

module phase_clock_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic load,
    output logic gated_clk
);

    logic load_taken;
    logic enable;

    // The encoder registers the code one edge after the load edge, so a load
    // taken in power-down, or on the last edge before it, keeps the clock on
    // for one more edge.
    assign enable = !pd || load || load_taken;

    // Kit cell, so the latch and AND stay one glitch-free unit
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            load_taken <= 1'b0;
        else
            load_taken <= load;
    end

endmodule
