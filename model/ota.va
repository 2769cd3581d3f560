// Behavioural model of the abate-skew OTA: two poles, the Miller zero, tanh slew, offset, input
// capacitance, the o1 equaliser, the chopper's offset sign and a first-order CM loop, fitted per
// corner by model/fit.py.

`include "disciplines.vams"

module ota_va(vdd, vss, ibias, vocm, vcmi, inp, inn, outp, outn, rst, chop);
    inout vdd, vss, ibias, vocm, vcmi, inp, inn, outp, outn, rst, chop;
    electrical vdd, vss, ibias, vocm, vcmi, inp, inn, outp, outn, rst, chop;
    electrical o1p, o1n, millerp, millern, tail;

    parameter real vos = 0 from (-inf:inf);
    parameter real gm1 = 0.36e-3 from (0:inf);
    parameter real i1max = 30e-6 from (0:inf);
    parameter real r1 = 200e3 from (0:inf);
    parameter real r1cm = 50e3 from (0:inf);
    parameter real c1 = 0.3e-12 from (0:inf);
    parameter real gm2 = 1.8e-3 from (0:inf);
    parameter real r2 = 30e3 from (0:inf);
    parameter real c2 = 0.3e-12 from (0:inf);
    parameter real cc = 3.75e-12 from (0:inf);
    parameter real rz = 850 from (0:inf);
    parameter real cin = 0.75e-12 from (0:inf);
    parameter real gcm = 100e-6 from (0:inf);
    parameter real ron_rst = 2e3 from (0:inf);
    parameter real idd = 400e-6 from (0:inf);
    parameter real rbias = 60e3 from (0:inf);

    // The equaliser turns on over about this much of V(rst), in place of a switching event.
    localparam real vrst_width = 0.05;
    localparam real vchop_width = 0.05;

    real vid, i1, vo1dm, vo1cm, vcm_error, grst, chop_sign;

    analog begin
        // first stage, limited to i1max by the tail
        // The chopper crosses the signal twice and keeps its sign, so only the offset follows chop.
        chop_sign = -tanh((V(chop, vss) - V(vdd, vss) / 2) / vchop_width);
        vid = V(inp, inn) + vos * chop_sign;
        i1 = i1max * tanh(gm1 * vid / (2 * i1max));

        // common-mode error of the output
        vcm_error = (V(outp, vss) + V(outn, vss)) / 2 - V(vocm, vss);

        // o1 nodes, incremental from vss
        vo1dm = V(o1p, o1n) / 2;
        vo1cm = (V(o1p, vss) + V(o1n, vss)) / 2;
        I(o1p, vss) <+ i1 - gcm * vcm_error + vo1dm / r1 + vo1cm / r1cm + c1 * ddt(V(o1p, vss));
        I(o1n, vss) <+ -i1 - gcm * vcm_error - vo1dm / r1 + vo1cm / r1cm + c1 * ddt(V(o1n, vss));

        // o1 equaliser while rst is high
        grst = 0.5 * (1 + tanh((V(rst, vss) - V(vdd, vss) / 2) / vrst_width)) / ron_rst;
        I(o1p, o1n) <+ grst * V(o1p, o1n);

        // second stage
        // r2 returns to V(vocm) but its current goes to vss, so vocm is only sensed.
        I(outp, vss) <+ gm2 * V(o1p, vss) + V(outp, vocm) / r2 + c2 * ddt(V(outp, vss));
        I(outn, vss) <+ gm2 * V(o1n, vss) + V(outn, vocm) / r2 + c2 * ddt(V(outn, vss));

        // Miller capacitor and nulling resistor
        I(o1p, millerp) <+ cc * ddt(V(o1p, millerp));
        I(millerp, outp) <+ V(millerp, outp) / rz;
        I(o1n, millern) <+ cc * ddt(V(o1n, millern));
        I(millern, outn) <+ V(millern, outn) / rz;

        // input capacitance to the pair's common source
        // The tail node follows the inputs' mean, so a common-mode input draws no current.
        V(tail, vss) <+ (V(inp, vss) + V(inn, vss)) / 2;
        I(inp, tail) <+ cin * ddt(V(inp, tail));
        I(inn, tail) <+ cin * ddt(V(inn, tail));

        // supply and bias pins
        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
