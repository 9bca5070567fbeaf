// ==============================================================================
// rufref_logic_tb.sv : self-checking testbench for the trim logic
// ==============================================================================

`timescale 1ns / 1ps

module rufref_logic_tb;

    // settle time, printed reports, shuffle seed
    localparam int SETTLE_NS    = 20;
    localparam int REPORTED_MAX = 20;
    localparam int SHUFFLE_SEED = 1;

    logic        en;
    logic [4:0]  trim;
    wire  [31:0] sel_n;
    wire         pd;
    wire         pd_n;

    int failures        = 0;
    int unknown_outputs = 0;
    int vectors         = 0;
    int reported        = 0;

    rufref_logic dut (
        .en    (en),
        .trim  (trim),
        .sel_n (sel_n),
        .pd    (pd),
        .pd_n  (pd_n)
    );

    // --------------------------------------------------------------------------
    // Reporting
    // --------------------------------------------------------------------------

    function automatic void fail(input string phase, input string output_name,
                                 input logic got, input logic expected);
        failures++;
        if (reported < REPORTED_MAX) begin
            $display("FAIL %s: en %b trim %0d: %s is %b, expected %b",
                     phase, en, trim, output_name, got, expected);
        end
        reported++;
    endfunction

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    function automatic void check_enable(input string phase);
        if (pd !== ~en)
            fail(phase, "pd", pd, ~en);
        if (pd_n !== en)
            fail(phase, "pd_n", pd_n, en);
    endfunction

    function automatic void check_select(input string phase);
        logic [31:0] expected;
        expected = ~(32'd1 << trim);
        for (int k = 0; k < 32; k++) begin
            if (sel_n[k] !== expected[k])
                fail(phase, $sformatf("sel_n[%0d]", k), sel_n[k], expected[k]);
        end
    endfunction

    // Counts every output bit left at x or z with all inputs driven.
    function automatic void check_known(input string phase);
        logic [33:0] outputs;
        outputs = {pd, pd_n, sel_n};
        for (int k = 0; k < 34; k++) begin
            if ($isunknown(outputs[k])) begin
                unknown_outputs++;
                if (reported < REPORTED_MAX) begin
                    $display("UNKNOWN %s: en %b trim %0d: output bit %0d is %b",
                             phase, en, trim, k, outputs[k]);
                end
                reported++;
            end
        end
    endfunction

    task automatic apply(input logic enable, input logic [4:0] code, input string phase);
        en   = enable;
        trim = code;
        #(SETTLE_NS);
        vectors++;
        if (!$isunknown(en))
            check_enable(phase);
        if (!$isunknown(trim))
            check_select(phase);
        if (!$isunknown({en, trim}))
            check_known(phase);
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    int    order [64];
    int    seed = SHUFFLE_SEED;
    string netlist;

    initial begin
        if (!$value$plusargs("netlist=%s", netlist))
            netlist = "rufref_logic.sv";
        $display("netlist %s", netlist);

        // Every combination in three orders, the first two from unknown
        // inputs. The first pass starts from power-up with EN low, so a latch
        // open only on EN high reads x. Any latch also keeps a stale level at
        // some later step, and a floating output reads z.
        en   = 1'bx;
        trim = 5'bx;
        #(SETTLE_NS);
        for (int vector = 0; vector < 64; vector++)
            apply(vector[5], vector[4:0], "rising order");

        en   = 1'bx;
        trim = 5'bx;
        #(SETTLE_NS);
        for (int vector = 63; vector >= 0; vector--)
            apply(vector[5], vector[4:0], "falling order");

        for (int vector = 0; vector < 64; vector++)
            order[vector] = vector;
        for (int vector = 63; vector > 0; vector--) begin
            int other;
            int held;
            other = $unsigned($random(seed)) % (vector + 1);
            held = order[vector];
            order[vector] = order[other];
            order[other] = held;
        end
        for (int vector = 0; vector < 64; vector++)
            apply(order[vector][5], order[vector][4:0], "shuffled order");

        // pd and pd_n follow EN with the trim pins unknown
        apply(1'b0, 5'bx, "enable alone");
        apply(1'b1, 5'bx, "enable alone");

        // Every code with EN unknown: an x on any sel_n means EN reaches the
        // decoder, so an EN edge could glitch the tap switches.
        for (int code = 0; code < 32; code++)
            apply(1'bx, 5'(code), "trim alone");

        if (reported > REPORTED_MAX)
            $display("%0d more reports not shown", reported - REPORTED_MAX);
        $display("vectors %0d", vectors);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
