// =============================================================================
// reset_test.sv   Icarus test for unknown outputs after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_test;

    localparam int CYCLES = 300;

    logic        clk_s;
    logic        rst_n;
    logic        comp;
    logic        clk;
    logic        range;
    logic [26:0] outputs;
    int          unknowns;
    int          samples;
    logic [15:0] lfsr;

    addleak_logic dut (
        .inputs  ({clk_s, rst_n, comp, clk, range}),
        .outputs (outputs)
    );

    // Clocks
    // CLK has a 2 us period and CLK_S follows each rising edge by 175 ns.
    initial begin
        clk   = 1'b0;
        clk_s = 1'b0;
        forever begin
            #1000 clk   = 1'b1;
            #175  clk_s = 1'b1;
            #825  clk   = 1'b0;
            clk_s = 1'b0;
        end
    end

    // Every output bit that is not 0 or 1 counts once per sample.
    task automatic sample_outputs();
        samples = samples + 1;
        for (int i = 0; i < 27; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns = unknowns + 1;
    endtask

    // Inputs other than the clocks stay unknown until reset is asserted,
    // and COMP and RANGE stay unknown while it is held.
    initial begin
        unknowns = 0;
        samples  = 0;
        rst_n    = 1'bx;
        comp     = 1'bx;
        range    = 1'bx;

        #3300 rst_n = 1'b0;
        #10;
        repeat (8) begin
            sample_outputs();
            #500;
        end

        @(negedge clk);
        comp  = 1'b1;
        range = 1'b1;
        #400 rst_n = 1'b1;

        lfsr = 16'hace1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            sample_outputs();
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            comp = lfsr[0] | lfsr[1];
            if (cycle == 150) range = 1'b0;
        end

        // A sample that never ran counts as unknown.
        if (samples != 8 + CYCLES) unknowns = unknowns + 1;
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
