// =============================================================================
// addleak_digital.sv   Sampler and decimator with named ports
// =============================================================================

module addleak_digital (
    input  logic        clk,
    input  logic        clk_s,
    input  logic        rst_n,
    input  logic        comp,
    input  logic        range,
    output logic        recharge,
    output logic        range_q,
    output logic        valid,
    output logic [11:0] code,
    output logic [11:0] count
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
        .range    (range),
        .recharge (recharge),
        .range_q  (range_q),
        .code     (code),
        .valid    (valid),
        .count    (count)
    );

endmodule
