// 8-bit binary-weighted current DAC: I_B is the sum of the selected bit currents
`include "disciplines.vams"

module dac(b0, b1, b2, b3, b4, b5, b6, b7, ib);
    inout b0, b1, b2, b3, b4, b5, b6, b7, ib;
    electrical b0, b1, b2, b3, b4, b5, b6, b7, ib;

    parameter real i_zero = 0.0 from [0:inf);
    parameter real i_bit0 = 47.3e-9 from [0:inf);
    parameter real i_bit1 = 94.5e-9 from [0:inf);
    parameter real i_bit2 = 189e-9 from [0:inf);
    parameter real i_bit3 = 378e-9 from [0:inf);
    parameter real i_bit4 = 756e-9 from [0:inf);
    parameter real i_bit5 = 1.512e-6 from [0:inf);
    parameter real i_bit6 = 3.024e-6 from [0:inf);
    parameter real i_bit7 = 6.048e-6 from [0:inf);
    parameter real v_threshold = 0.5;

    real i_b;

    analog begin
        i_b = i_zero
            + (V(b0) > v_threshold ? i_bit0 : 0.0)
            + (V(b1) > v_threshold ? i_bit1 : 0.0)
            + (V(b2) > v_threshold ? i_bit2 : 0.0)
            + (V(b3) > v_threshold ? i_bit3 : 0.0)
            + (V(b4) > v_threshold ? i_bit4 : 0.0)
            + (V(b5) > v_threshold ? i_bit5 : 0.0)
            + (V(b6) > v_threshold ? i_bit6 : 0.0)
            + (V(b7) > v_threshold ? i_bit7 : 0.0);

        // sourced into ib
        I(ib) <+ -i_b;
    end
endmodule
