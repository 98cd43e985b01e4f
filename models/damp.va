// damping transconductor from (w - vref) into z, its conductance steered by vctrl
`include "disciplines.vams"

module damp(w, vref, vctrl, z);
    inout w, vref, vctrl, z;
    electrical w, vref, vctrl, z;

    parameter real g_per_volt = 10e-6;

    analog begin
        I(z) <+ g_per_volt * V(vctrl) * V(w, vref);
    end
endmodule
