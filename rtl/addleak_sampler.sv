// =============================================================================
// addleak_sampler.sv   Comparator sampling flip-flop
// =============================================================================

module addleak_sampler (
    input  logic clk_s,
    input  logic rst_n,
    input  logic comp,
    output logic recharge
);

    always_ff @(posedge clk_s or negedge rst_n) begin
        if (!rst_n) recharge <= 1'b0;
        else        recharge <= comp;
    end

endmodule
