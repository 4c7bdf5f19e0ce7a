// Falspur output driver: two SCL pre-stages, then a tanh-steered tail current into the pull-ups and drain capacitance
`include "disciplines.vams"

// B2 follows Y and steers the tail into DP, so the pads rise while Y is low.
module driver(y, yb, dp, dn, vdd);
    inout y, yb, dp, dn, vdd;
    electrical y, yb, dp, dn, vdd;
    electrical first, second;

    parameter real first_swing_v = 0.3 from (0:inf);
    parameter real first_gain = 2.0 from (0:inf);
    parameter real first_tau_s = 50e-12 from (0:inf);
    parameter real second_swing_v = 0.3 from (0:inf);
    parameter real second_gain = 2.0 from (0:inf);
    parameter real second_tau_s = 50e-12 from (0:inf);
    parameter real output_linear_v = 0.1 from (0:inf);
    parameter real tail_a = 6e-3 from (0:inf);
    parameter real pullup_ohm = 50 from (0:inf);
    parameter real drain_cap_f = 200e-15 from (0:inf);

    // first and second hold the pre-stages' differential outputs as node voltages
    localparam real node_ohm = 1e3;

    real steer;

    analog begin
        // pre-stages
        I(first) <+ (V(first) - first_swing_v * tanh(first_gain * V(y, yb) / first_swing_v)) / node_ohm;
        I(first) <+ ddt(first_tau_s / node_ohm * V(first));
        I(second) <+ (V(second) - second_swing_v * tanh(second_gain * V(first) / second_swing_v)) / node_ohm;
        I(second) <+ ddt(second_tau_s / node_ohm * V(second));

        // output pair
        steer = tanh(V(second) / output_linear_v);
        I(dp) <+ tail_a * (1 + steer) / 2;
        I(dn) <+ tail_a * (1 - steer) / 2;

        // pull-ups and drains
        I(vdd, dp) <+ V(vdd, dp) / pullup_ohm;
        I(vdd, dn) <+ V(vdd, dn) / pullup_ohm;
        I(dp) <+ ddt(drain_cap_f * V(dp));
        I(dn) <+ ddt(drain_cap_f * V(dn));
    end
endmodule
