// =============================================================================
// addleak_closed_loop.sv   Analog model closed around the logic
// =============================================================================
`timescale 1ns / 1ps

module addleak_closed_loop (
    input  logic        clk,
    input  logic        clk_s,
    input  logic        rst_n,
    input  logic        range,
    input  real         leakage,
    output logic        comp,
    output logic        recharge,
    output logic        range_q,
    output logic        valid,
    output logic [11:0] code,
    output logic [11:0] count,
    output real         node
);

    addleak_analog_model analog (
        .clk      (clk),
        .rst_n    (rst_n),
        .range_q  (range_q),
        .recharge (recharge),
        .leakage  (leakage),
        .comp     (comp),
        .node     (node)
    );

    addleak_logic logic_top (
        .inputs  ({clk_s, rst_n, comp, clk, range}),
        .outputs ({recharge, range_q, valid, code, count})
    );

endmodule
