// Falspur single-to-differential converter: the inverter as a tanh about its threshold, the
// transmission gate as a straight pass, both behind one RC pole
`include "disciplines.vams"

module s2d(trig, a, ab);
    inout trig, a, ab;
    electrical trig, a, ab;

    parameter real swing_v = 0.6 from (0:inf);
    parameter real pass_gain = 1.0 from [0:inf);
    parameter real threshold_v = 0.6;
    parameter real linear_v = 0.05 from (0:inf);
    parameter real offset_v = 0.0;
    parameter real pole_tau_s = 20e-12 from (0:inf);
    parameter real middle_v = 0.6;

    localparam real node_ohm = 1e3;

    real input_v, output_v;

    analog begin
        input_v = V(trig) - threshold_v;
        output_v = offset_v + swing_v * tanh(input_v / linear_v) + pass_gain * input_v;

        I(a) <+ (V(a) - (middle_v + output_v / 2)) / node_ohm;
        I(a) <+ ddt(pole_tau_s / node_ohm * V(a));
        I(ab) <+ (V(ab) - (middle_v - output_v / 2)) / node_ohm;
        I(ab) <+ ddt(pole_tau_s / node_ohm * V(ab));
    end
endmodule
