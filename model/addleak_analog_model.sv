// =============================================================================
// addleak_analog_model.sv   Real-number model of the sensor's analog part
// =============================================================================
`timescale 1ns / 1ps

module addleak_analog_model (
    input  logic clk,
    input  logic rst_n,
    input  logic range_q,
    input  logic recharge,
    input  real  leakage,
    output logic comp,
    output real  node
);

    // -------------------------------------------------------------------------
    // Parameters fitted from the block benches
    // -------------------------------------------------------------------------
    real c_node;       // F, integration node with everything on it
    real v_ref;        // V, reset level and comparator reference
    real v_pre;        // V, precharge tap
    real threshold;    // V, node-referred decision level less V_REF
    real tau;          // s, R_BANK times the capacitance it charges
    real c_dac_l;      // F, range L group as seen from the node
    real c_dac_h;      // F, range H group
    real release_step;     // V, node less V_REF as the reset switch opens

    // Every parameter must come from the fit, so a missing one stops the run
    task automatic take(input string name, output real value);
        if (!$value$plusargs({name, "=%g"}, value)) begin
            $display("model: parameter %s is not given", name);
            $fatal(1);
        end
    endtask

    initial begin
        take("c_node", c_node);
        take("v_ref", v_ref);
        take("v_pre", v_pre);
        take("threshold", threshold);
        take("tau", tau);
        take("c_dac_l", c_dac_l);
        take("c_dac_h", c_dac_h);
        take("release_step", release_step);
        node = v_ref;
        comp = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Node
    // -------------------------------------------------------------------------
    localparam realtime SHARE_NS = 500;

    realtime node_time = 0;
    realtime rise_time = 0;
    realtime fall_time = -1;
    real     top       = 0;

    // dV/dt = -I_D / C_INT between events
    task automatic integrate();
        node      = node - leakage / c_node * (($realtime - node_time) * 1e-9);
        node_time = $realtime;
        if (!rst_n) node = v_ref;
    endtask

    // node as it stands now, without moving the integration point
    function automatic real level();
        if (!rst_n) return v_ref;
        return node - leakage / c_node * (($realtime - node_time) * 1e-9);
    endfunction

    // Q = C_DAC C_INT / (C_DAC + C_INT) (V_TOP - V_NODE), with V_NODE as it
    // stood when the share closed, SHARE_NS after the rise
    function automatic real share(input real plate, input real c_dac);
        real closed;
        closed = node + leakage / c_node * (($realtime - rise_time - SHARE_NS) * 1e-9);
        return c_dac / (c_node + c_dac) * (plate - closed);
    endfunction

    // V_TOP = V_REF + (V_PRE - V_REF) (1 - exp(-T / (R C))), T the low phase
    function automatic real timed_charge(input realtime low_ns);
        if (low_ns <= 0) return v_ref;
        return v_ref + (v_pre - v_ref) * (1.0 - $exp(-(low_ns * 1e-9) / tau));
    endfunction

    // -------------------------------------------------------------------------
    // Cycle
    // -------------------------------------------------------------------------
    // CLK rises: the charge stops and the comparator decides. The share has
    // closed before CLK falls, where its charge is added, and the bank and
    // groups restart from V_REF.
    always @(posedge clk) begin
        integrate();
        rise_time = $realtime;
        top  = timed_charge(fall_time < 0 ? 0 : $realtime - fall_time);
        comp <= node < v_ref + threshold;
    end

    always @(negedge clk) begin
        integrate();
        if (rst_n && recharge) node = node + share(top, range_q ? c_dac_h : c_dac_l);
        fall_time = $realtime;
    end

    // The switch's own charge leaves the node off V_REF as it opens
    always @(negedge rst_n) integrate();

    always @(posedge rst_n) begin
        integrate();
        node = v_ref + release_step;
    end

endmodule
