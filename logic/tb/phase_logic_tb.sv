// =============================================================================
// phase_logic_tb.sv   self-checking bench of the phase logic
// =============================================================================
`timescale 1ns / 1ps

module phase_logic_tb;

    localparam real PERIOD    = 10.0;
    localparam real SETTLE    = 1.0;
    localparam real RESET_AT  = 3.7;
    localparam int  CODES     = 16;
    localparam int  WORD_BITS = 5;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       load;
    logic       pd;
    logic [3:0] code;
    logic [2:0] steer;
    logic       sign_i;
    logic       sign_q;

    logic [WORD_BITS-1:0] expected [0:CODES-1];
    string                table_path;

    int               failures;
    int               codes_checked;
    logic [CODES-1:0] checked;
    int               unknown_outputs_after_reset;
    int               gated_edges;

    wire [WORD_BITS-1:0] word = {sign_q, sign_i, steer};

    phase_logic dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (load),
        .pd     (pd),
        .code   (code),
        .steer  (steer),
        .sign_i (sign_i),
        .sign_q (sign_q)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Register clock edges, to show that the gate closes in power-down
    always @(posedge dut.gated_clk)
        gated_edges++;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic expect_word(input logic [WORD_BITS-1:0] want, input string what);
        if (word !== want) begin
            failures++;
            $display("FAIL %s: outputs %b, expected %b at %0t", what, word, want, $time);
        end
    endtask

    task automatic count_unknown(input string what);
        for (int bit_index = 0; bit_index < WORD_BITS; bit_index++)
            if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1) begin
                unknown_outputs_after_reset++;
                $display("FAIL %s: output bit %0d is %b at %0t", what, bit_index, word[bit_index], $time);
            end
    endtask

    // -------------------------------------------------------------------------
    // Load one code and check it
    // -------------------------------------------------------------------------
    // Inputs change on the falling edge, half a period clear of the load edge.
    task automatic load_and_check(input int index);
        logic [WORD_BITS-1:0] previous;

        @(negedge clk);
        code = index[3:0];
        load = 1'b1;
        previous = word;

        @(posedge clk);
        #(SETTLE);
        expect_word(previous, $sformatf("code %0d moved on its load edge", index));

        @(negedge clk);
        load = 1'b0;
        code = ~index[3:0];

        @(posedge clk);
        #(SETTLE);
        expect_word(expected[index], $sformatf("code %0d one clock after load", index));
        checked[index] = 1'b1;

        repeat (2) @(posedge clk);
        #(SETTLE);
        expect_word(expected[index], $sformatf("code %0d held with load low", index));
    endtask

    // -------------------------------------------------------------------------
    // Load one code in power-down, or on the last edge before it
    // -------------------------------------------------------------------------
    // enter_on_load raises PD half a period after the load edge, so the edge
    // that moves the encoder already sees PD.
    task automatic load_around_power_down(input int index, input bit enter_on_load, input string what);
        logic [WORD_BITS-1:0] previous;

        @(negedge clk);
        if (expected[index] === word)
            $fatal(1, "%s: code %0d already holds the outputs, so the load proves nothing", what, index);
        code = index[3:0];
        load = 1'b1;
        previous = word;

        @(posedge clk);
        #(SETTLE);
        expect_word(previous, $sformatf("%s, code %0d moved on its load edge", what, index));

        @(negedge clk);
        load = 1'b0;
        code = ~index[3:0];
        if (enter_on_load)
            pd = 1'b1;

        @(posedge clk);
        #(SETTLE);
        expect_word(expected[index], $sformatf("%s, code %0d one clock after load", what, index));

        hold_in_power_down(index, what);
    endtask

    // With the gate closed, no register clock edge arrives and the code holds
    task automatic hold_in_power_down(input int index, input string what);
        int edges_before;

        @(posedge clk);
        edges_before = gated_edges;
        repeat (4) @(posedge clk);
        #(SETTLE);
        expect_word(expected[index], $sformatf("%s, code %0d held in power-down", what, index));
        if (gated_edges != edges_before) begin
            failures++;
            $display("FAIL %s: %0d register clock edges in power-down with load low at %0t",
                     what, gated_edges - edges_before, $time);
        end
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    initial begin
        int      table_file;
        int      farthest;
        int      distance;
        int      best_distance;
        realtime edge_time;

        failures = 0;
        gated_edges = 0;
        checked = '0;
        unknown_outputs_after_reset = 0;

        // Expected table
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no +table=PATH given");
        table_file = $fopen(table_path, "r");
        if (table_file == 0)
            $fatal(1, "cannot open the code table %s", table_path);
        $fclose(table_file);
        for (int index = 0; index < CODES; index++)
            expected[index] = 'x;
        $readmemh(table_path, expected);
        for (int index = 0; index < CODES; index++)
            if ($isunknown(expected[index]))
                $fatal(1, "code table %s has no word for code %0d", table_path, index);

        // Power-on reset
        rst_n = 1'b0;
        load  = 1'b0;
        pd    = 1'b0;
        code  = 4'b0000;
        #(SETTLE);
        count_unknown("power-on reset");
        expect_word(expected[0], "power-on reset");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Every code in turn
        for (int index = 0; index < CODES; index++)
            load_and_check(index);

        // Loads on the last edge before power-down, in it, and after release
        load_around_power_down(5, 1'b1, "load on the last edge before power-down");
        load_around_power_down(10, 1'b0, "load in power-down");
        load_around_power_down(13, 1'b0, "second load in power-down");

        // Reset in power-down
        @(negedge clk);
        rst_n = 1'b0;
        #(SETTLE);
        count_unknown("reset in power-down");
        expect_word(expected[0], "reset in power-down");
        @(negedge clk);
        rst_n = 1'b1;
        hold_in_power_down(0, "after reset in power-down");
        load_around_power_down(6, 1'b0, "load after reset in power-down");

        @(negedge clk);
        pd = 1'b0;
        @(posedge clk);
        #(SETTLE);
        expect_word(expected[6], "code 6 held over power-down release");
        load_and_check(10);

        // Reset test from the code farthest from code 0, so most outputs must move
        farthest = 1;
        best_distance = -1;
        for (int index = 1; index < CODES; index++) begin
            distance = $countones(expected[index] ^ expected[0]);
            if (distance > best_distance) begin
                best_distance = distance;
                farthest = index;
            end
        end
        load_and_check(farthest);

        // Reset falls 3.7 ns after a rising edge, clear of both clock edges.
        @(posedge clk);
        edge_time = $realtime;
        #(RESET_AT);
        rst_n = 1'b0;
        #(SETTLE);
        if ($realtime - edge_time >= PERIOD)
            $fatal(1, "reset check landed after the next clock edge");
        count_unknown("mid-period reset");
        expect_word(expected[0], "mid-period reset, before the next edge");

        // Reset must win over a load pulse
        @(negedge clk);
        code = farthest[3:0];
        load = 1'b1;
        @(posedge clk);
        #(SETTLE);
        expect_word(expected[0], "load pulse during reset");

        // The code register is cleared too, so nothing returns after release
        @(negedge clk);
        load = 1'b0;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #(SETTLE);
        count_unknown("after reset release");
        expect_word(expected[0], "two clocks after reset release");

        // Figures
        codes_checked = $countones(checked);
        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $display("unknown_outputs_after_reset = %0d", unknown_outputs_after_reset);
        $display("phase_logic_tb: end of run");
        $finish;
    end

    // Watchdog
    initial begin
        #(100 * CODES * PERIOD);
        $fatal(1, "bench timed out at %0t", $time);
    end

endmodule
