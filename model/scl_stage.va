// Falspur SCL stage: a tanh of the differential input times the swing, behind one RC pole
`include "disciplines.vams"

module scl_stage(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    parameter real swing_v = 0.3 from (0:inf);
    parameter real gain = 2.0 from (0:inf);
    parameter real pole_tau_s = 50e-12 from (0:inf);
    parameter real high_v = 1.2;

    // The outputs are ideal voltages behind node_ohm, so the pole is pole_tau_s whatever the
    // next block, which draws no current.
    localparam real node_ohm = 1e3;

    real linear_v, output_v, low_v;

    analog begin
        linear_v = swing_v / gain;
        output_v = swing_v * tanh(V(inp, inn) / linear_v);
        low_v = high_v - swing_v;

        I(outp) <+ (V(outp) - (low_v + (swing_v + output_v) / 2)) / node_ohm;
        I(outp) <+ ddt(pole_tau_s / node_ohm * V(outp));
        I(outn) <+ (V(outn) - (low_v + (swing_v - output_v) / 2)) / node_ohm;
        I(outn) <+ ddt(pole_tau_s / node_ohm * V(outn));
    end
endmodule
