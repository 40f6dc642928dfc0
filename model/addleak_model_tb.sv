// =============================================================================
// addleak_model_tb.sv   Model and logic on the loop bench's clock
// =============================================================================
`timescale 1ns / 1ps

module addleak_model_tb;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------
    real    period_ns  = 2000;
    real    high_ns    = 1000;
    real    sample_ns  = 170;
    real    release_ns = 5000;
    real    leakage_a;
    integer cycles;
    integer range_bit;
    integer until_valid;

    logic clk      = 1'b0;
    logic clk_s    = 1'b0;
    logic rst_n    = 1'b0;
    logic range_in = 1'b0;
    logic comp;
    logic recharge;
    logic range_q;
    logic valid;
    logic [11:0] code;
    logic [11:0] count;
    real  leakage;
    real  node;

    addleak_analog_model analog (
        .clk      (clk),
        .rst_n    (rst_n),
        .range_q  (range_q),
        .recharge (recharge),
        .leakage  (leakage),
        .comp     (comp),
        .node     (node)
    );

    addleak_sampler sampler (
        .clk_s    (clk_s),
        .rst_n    (rst_n),
        .comp     (comp),
        .recharge (recharge)
    );

    addleak_decimator decimator (
        .clk      (clk),
        .rst_n    (rst_n),
        .range    (range_in),
        .recharge (recharge),
        .range_q  (range_q),
        .code     (code),
        .valid    (valid),
        .count    (count)
    );

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    // CLK rises at 0, 2 us, 4 us and so on, as in the loop fixture. CLK_S
    // follows each rise by the phase generator's delay.
    initial forever begin
        clk = 1'b1;
        #(sample_ns) clk_s = 1'b1;
        #(high_ns - sample_ns) begin clk = 1'b0; clk_s = 1'b0; end
        #(period_ns - high_ns);
    end

    initial #(release_ns) rst_n = 1'b1;

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    // Cycle 0 starts at the first CLK rise after release. RECHARGE and the
    // node are printed 950 ns into each cycle, where the loop bench reads DOUT,
    // and the node again 10 ns before every rise, where the loop bench reads
    // it for the node correction. The share lands at CLK's fall, so only the
    // edge readings hold the packets.
    integer cycle;
    real    first_rise_ns;

    initial begin
        if (!$value$plusargs("leakage=%g", leakage_a)) begin
            $display("model: leakage is not given");
            $fatal(1);
        end
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 200;
        if (!$value$plusargs("range=%d", range_bit)) begin
            $display("model: range is not given");
            $fatal(1);
        end
        if (!$value$plusargs("until_valid=%d", until_valid)) until_valid = 0;
        void'($value$plusargs("high_ns=%g", high_ns));
        void'($value$plusargs("sample_ns=%g", sample_ns));
        leakage  = leakage_a;
        range_in = range_bit[0];

        first_rise_ns = $ceil(release_ns / period_ns) * period_ns;
        if (first_rise_ns == release_ns) first_rise_ns = first_rise_ns + period_ns;
        #(first_rise_ns - 10);
        for (cycle = 0; cycle <= cycles; cycle = cycle + 1) begin
            $display("edge %0d node %.9f", cycle, analog.level());
            if (cycle < cycles) begin
                #(960);
                $display("cycle %0d recharge %0d node %.6f", cycle, recharge, node);
                #(period_ns - 960);
            end
        end

        // the decimator's open count just after the rise that ends the run
        #(110);
        $display("count %0d", count);
        if (until_valid) begin
            while (!valid) #(period_ns);
            $display("code %0d", code);
        end
        $finish;
    end

endmodule
