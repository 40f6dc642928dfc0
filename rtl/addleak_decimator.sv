// =============================================================================
// addleak_decimator.sv   Windowed pulse counter with range control
// =============================================================================

// Cycle n starts at the rising edge n of CLK, when the comparator decides.
// CLK_S samples COMP into RECHARGE 150 to 200 ns later, so the edge n + 1 of
// CLK is the first to see the RECHARGE of cycle n. Every register below is
// updated at that edge with the sample of cycle n, and range_q as it stands
// after the edge n + 1 sets the DAC packet of cycle n + 1.

module addleak_decimator #(
    parameter int unsigned STUCK_CYCLES = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range,
    input  logic        recharge,
    output logic        range_q,
    output logic [11:0] code,
    output logic        valid,
    output logic [11:0] count
);

    localparam logic [11:0] LAST_L   = 12'd4095;
    localparam logic [11:0] LAST_H   = 12'd2047;
    localparam logic [11:0] FULL     = 12'd4095;
    localparam int unsigned RUN_BITS = $clog2(STUCK_CYCLES + 1);

    logic                range_pin;
    logic                open;
    logic                primed;
    logic                previous;
    logic [RUN_BITS-1:0] run;
    logic [11:0]         cycle;
    logic                code_valid;

    logic [11:0] last;
    logic [11:0] count_next;
    logic        start;
    logic        stuck;

    assign last       = range_q ? LAST_H : LAST_L;
    assign count_next = (recharge && count != FULL) ? count + 12'd1 : count;

    // First window
    // The loop sits at its own threshold only after one cycle without a
    // pulse, so a run of pulses straight after reset is skipped. A node
    // that never reaches the threshold opens the window after STUCK_CYCLES
    // pulses in a row, so that CODE saturates instead of staying invalid.
    assign stuck = recharge && (run == RUN_BITS'(STUCK_CYCLES - 1));
    assign start = recharge && (!previous || stuck);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_pin  <= 1'b0;
            range_q    <= 1'b0;
            open       <= 1'b0;
            primed     <= 1'b0;
            previous   <= 1'b1;
            run        <= '0;
            cycle      <= '0;
            count      <= '0;
            code       <= '0;
            code_valid <= 1'b0;
        end else begin
            range_pin <= range;

            // The first edge after reset sees the sampler's reset value, not
            // a decision, and must not count as a cycle without a pulse.
            primed   <= 1'b1;
            previous <= recharge || !primed;

            // Waiting for the first window
            if (!open) begin
                run <= recharge ? run + 1'b1 : '0;
                if (range_pin != range_q) begin
                    range_q <= range_pin;
                    run     <= '0;
                end else if (start) begin
                    open  <= 1'b1;
                    cycle <= 12'd1;
                    count <= 12'd1;
                end

            // Window boundary
            end else if (cycle == last) begin
                cycle <= '0;
                count <= '0;
                code  <= count_next;
                // A new range waits for its own first pulse after a gap, as
                // after reset, because the node still carries the old
                // range's packets.
                if (range_pin != range_q) begin
                    range_q    <= range_pin;
                    code_valid <= 1'b0;
                    open       <= 1'b0;
                    run        <= '0;
                end else begin
                    code_valid <= 1'b1;
                end

            // Inside a window
            end else begin
                cycle <= cycle + 12'd1;
                count <= count_next;
                if (range_pin != range_q) code_valid <= 1'b0;
            end
        end
    end

    // VALID falls in the same cycle as the registered pin departs from
    // range_q, one edge before code_valid can follow it.
    assign valid = code_valid && (range_pin == range_q);

endmodule
