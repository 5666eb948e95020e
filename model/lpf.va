// Loop filter with its preset switch.
`include "disciplines.vams"

module oshspur_lpf(vctrl, vss, level, preset);
    inout vctrl, vss, level;
    input preset;
    electrical vctrl, vss, level, preset, zero;

    parameter real r1 = 26e3;
    parameter real c1 = 30e-12;
    parameter real c2 = 1.25e-12;
    parameter real r_switch = 2e3;  // preset switch on each plate, its current drawn from the level
    parameter real vdd = 1.8;

    real on;

    analog begin
        on = V(preset) > vdd/2 ? 1.0 : 0.0;
        I(vctrl, vss) <+ c2 * ddt(V(vctrl, vss)) + 1e-9 * V(vctrl, vss);  // 1 nA/V leak gives the operating point a path
        I(vctrl, zero) <+ V(vctrl, zero) / r1;
        I(zero, vss) <+ c1 * ddt(V(zero, vss));
        I(vctrl, level) <+ on * V(vctrl, level) / r_switch;
        I(zero, level) <+ on * V(zero, level) / r_switch;
    end
endmodule
