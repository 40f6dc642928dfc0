// =============================================================================
// addleak_logic.sv   Digital top behind two vectors
// =============================================================================

// The Verilator model orders its ports by its own rules, and d_cosim
// connects them in that order. One input vector and one output vector
// fix the order. d_cosim connects the most significant bit first.
//
//   inputs[4]       clk_s          outputs[26]     recharge
//   inputs[3]       rst_n          outputs[25]     range_q
//   inputs[2]       comp           outputs[24]     valid
//   inputs[1]       clk            outputs[23:12]  code[11:0]
//   inputs[0]       range          outputs[11:0]   count[11:0]

module addleak_logic (
    input  logic [4:0]  inputs,
    output logic [26:0] outputs
);

    logic        clk_s;
    logic        rst_n;
    logic        comp;
    logic        clk;
    logic        range;
    logic        recharge;
    logic        range_q;
    logic        valid;
    logic [11:0] code;
    logic [11:0] count;

    assign {clk_s, rst_n, comp, clk, range} = inputs;
    assign outputs = {recharge, range_q, valid, code, count};

    addleak_digital digital (
        .clk      (clk),
        .clk_s    (clk_s),
        .rst_n    (rst_n),
        .comp     (comp),
        .range    (range),
        .recharge (recharge),
        .range_q  (range_q),
        .valid    (valid),
        .code     (code),
        .count    (count)
    );

endmodule
