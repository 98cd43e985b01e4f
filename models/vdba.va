// VDBA: square-law pair into the capacitance at z, source follower from z to w
`include "constants.vams"
`include "disciplines.vams"

module vdba(p, n, z, w, itail);
    inout p, n, z, w, itail;
    electrical p, n, z, w, itail, f;

    // pair: small-signal g_m against the squarer's tail current, and the large-signal shape
    //   g_m0 = k_gm sqrt(I_t) G(I_t / i_spec) / (1 + theta sqrt(I_t / 1 uA))
    //   G(x) = 2 sqrt(x) / (1 + sqrt(1 + 4 x)), the moderate-inversion factor
    //   v_ov = v_ov_ref (I_t / i_ref) ^ v_ov_exp, the overdrive that sets the compression
    parameter real k_gm = 2.0e-2 from (0:inf);
    parameter real i_spec = 1e-3 from (0:inf);
    parameter real theta = 0.0 from [0:inf);
    parameter real v_ov_ref = 0.3 from (0:inf);
    parameter real i_ref = 6.4e-6 from (0:inf);
    parameter real v_ov_exp = 0.5;
    // integrating capacitance at z, follower gain and pole
    parameter real c_z = 5.4e-12 from (0:inf);
    parameter real a_f = 0.99 from (0:inf);
    parameter real f_pole = 60e6 from (0:inf);
    parameter real r_sense = 1e3 from (0:inf);

    real i_t, x, g_m0, v_ov, v_d, i_pair;

    analog begin
        // tail current sunk from the squarer's copy
        I(itail) <+ V(itail) / r_sense;
        i_t = max(-V(itail) / r_sense, 1e-12);

        x = i_t / i_spec;
        g_m0 = k_gm * sqrt(i_t) * 2.0 * sqrt(x) / (1.0 + sqrt(1.0 + 4.0 * x)) / (1.0 + theta * sqrt(i_t / 1e-6));
        v_ov = v_ov_ref * pow(i_t / i_ref, v_ov_exp);

        // square-law transfer, saturating where one side takes the whole tail
        v_d = V(p, n);
        if (abs(v_d) < sqrt(2.0) * v_ov)
            i_pair = g_m0 * v_d * sqrt(1.0 - v_d * v_d / (4.0 * v_ov * v_ov));
        else
            i_pair = g_m0 * v_ov * (v_d > 0 ? 1.0 : -1.0);

        // integrator at z
        I(z) <+ -i_pair;
        I(z) <+ c_z * ddt(V(z));

        // follower pole on f, gain to w
        I(f) <+ V(f) - V(z);
        I(f) <+ ddt(V(f)) / (2.0 * `M_PI * f_pole);
        V(w) <+ a_f * V(f);
    end
endmodule
