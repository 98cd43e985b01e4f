// amplitude control: PI on the quadrature amplitude squared, (w1 - vref)^2 + (w2 - vref)^2 - a_set^2
`include "disciplines.vams"

module agc(w1, w2, vref, vctrl);
    inout w1, w2, vref, vctrl;
    electrical w1, w2, vref, vctrl, state;

    parameter real a_set = 0.15 from (0:inf);
    parameter real k_p = 24.0;
    parameter real k_i = 8e6;
    parameter real vctrl_0 = 0.0;

    real error;

    analog begin
        error = V(w1, vref) * V(w1, vref) + V(w2, vref) * V(w2, vref) - a_set * a_set;

        // integrator state on its own node, 1 F to ground
        I(state) <+ ddt(V(state)) - k_i * error;
        V(vctrl) <+ vctrl_0 + V(state) + k_p * error;
    end
endmodule
