// current squarer: I_tail = k I_B^2 / I_A with the residue of the translinear loop
`include "disciplines.vams"

module squarer(ib, itail_i, itail_q);
    inout ib, itail_i, itail_q;
    electrical ib, itail_i, itail_q;

    parameter real i_a = 10e-6 from (0:inf);
    parameter real k = 2.13 from (0:inf);
    // residue: a constant, a term linear in I_B and a cubic term that the loop's headroom bends
    parameter real i_0 = 0.0;
    parameter real c_1 = 0.0;
    parameter real c_3 = 0.0;
    // the output mirror turns off smoothly where the law goes through zero
    parameter real i_s = 10e-9 from (0:inf);
    // I_B is read as the voltage across this resistor
    parameter real r_sense = 1e3 from (0:inf);

    real i_b, i_law, i_tail;

    analog begin
        I(ib) <+ V(ib) / r_sense;
        i_b = max(V(ib) / r_sense, 0.0);
        i_law = k * i_b * i_b / i_a + c_1 * i_b + i_0 + c_3 * i_b * i_b * i_b / (i_a * i_a);

        // soft floor, i_s ln(1 + exp(i_law / i_s)), written so that exp cannot overflow
        i_tail = max(i_law, 0.0) + i_s * ln(1.0 + exp(-abs(i_law) / i_s));

        // one copy for each integrator's tail, sunk from the tail pin
        I(itail_i) <+ i_tail;
        I(itail_q) <+ i_tail;
    end
endmodule
