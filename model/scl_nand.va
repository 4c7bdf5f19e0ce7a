// Falspur SCL NAND: the product of the two pairs' tanh steering terms, behind one RC pole
`include "disciplines.vams"

// outp is YB and outn is Y, so V(outp, outn) is +swing_v while both inputs are high.
module scl_nand(upperp, uppern, lowerp, lowern, outp, outn);
    inout upperp, uppern, lowerp, lowern, outp, outn;
    electrical upperp, uppern, lowerp, lowern, outp, outn;
    electrical lower;

    parameter real swing_v = 0.3 from (0:inf);
    parameter real upper_gain = 2.0 from (0:inf);
    parameter real lower_gain = 2.0 from (0:inf);
    parameter real pole_tau_s = 50e-12 from (0:inf);
    parameter real lower_tau_s = 10e-12 from (0:inf);
    parameter real high_v = 1.2;

    localparam real node_ohm = 1e3;

    real upper, output_v, low_v;

    analog begin
        // The lower pair first moves the common node of the upper pair, so its share of the
        // tail lags by lower_tau_s; the node lower holds that share as a voltage.
        I(lower) <+ (V(lower) - (1 + tanh(lower_gain * V(lowerp, lowern) / swing_v)) / 2) / node_ohm;
        I(lower) <+ ddt(lower_tau_s / node_ohm * V(lower));

        upper = (1 + tanh(upper_gain * V(upperp, uppern) / swing_v)) / 2;
        output_v = swing_v * (2 * upper * V(lower) - 1);
        low_v = high_v - swing_v;

        I(outp) <+ (V(outp) - (low_v + (swing_v + output_v) / 2)) / node_ohm;
        I(outp) <+ ddt(pole_tau_s / node_ohm * V(outp));
        I(outn) <+ (V(outn) - (low_v + (swing_v - output_v) / 2)) / node_ohm;
        I(outn) <+ ddt(pole_tau_s / node_ohm * V(outn));
    end
endmodule
