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
    // I_B is read as the voltage across this resistor
    parameter real r_sense = 1e3 from (0:inf);

    real i_b, i_tail;

    analog begin
        I(ib) <+ V(ib) / r_sense;
        i_b = max(V(ib) / r_sense, 0.0);
        i_tail = k * i_b * i_b / i_a + c_1 * i_b + i_0 + c_3 * i_b * i_b * i_b / (i_a * i_a);

        // one copy for each integrator's tail, sunk from the tail pin
        I(itail_i) <+ max(i_tail, 0.0);
        I(itail_q) <+ max(i_tail, 0.0);
    end
endmodule
