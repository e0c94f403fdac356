// Narif biquad model

`include "disciplines.vams"

module narif_biquad(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical n1p, n1n;

    // transconductor, per side
    parameter real gm = 4.44e-6 from (0:inf);
    parameter real vlim = 0.2 from (0:inf);
    parameter real rout = 1e9 from (0:inf);

    // node capacitance per side
    parameter real c1 = 10e-12 from (0:inf);
    parameter real c2 = 20e-12 from (0:inf);

    // 25 kHz banks per side, added to the nodes when fsel is 1
    parameter integer fsel = 0 from [0:1];
    parameter real c1bank = 30e-12 from [0:inf);
    parameter real c2bank = 60e-12 from [0:inf);

    real c1node, c2node;

    // current into the positive output for a differential input
    analog function real ota;
        input vid;
        real vid;
        ota = gm * vlim * tanh(vid / vlim);
    endfunction

    analog begin
        c1node = c1 + fsel * c1bank;
        c2node = c2 + fsel * c2bank;

        // Gin: inp, inn into node 1
        I(n1p, vcm) <+ -ota(V(inp, inn)) + V(n1p, vcm) / rout;
        I(n1n, vcm) <+ ota(V(inp, inn)) + V(n1n, vcm) / rout;

        // Gq: node 1 into itself, inputs crossed
        I(n1p, vcm) <+ -ota(V(n1n, n1p)) + V(n1p, vcm) / rout;
        I(n1n, vcm) <+ ota(V(n1n, n1p)) + V(n1n, vcm) / rout;

        // Gfb: output into node 1, inputs crossed
        I(n1p, vcm) <+ -ota(V(outn, outp)) + V(n1p, vcm) / rout;
        I(n1n, vcm) <+ ota(V(outn, outp)) + V(n1n, vcm) / rout;

        // G2: node 1 into the output
        I(outp, vcm) <+ -ota(V(n1p, n1n)) + V(outp, vcm) / rout;
        I(outn, vcm) <+ ota(V(n1p, n1n)) + V(outn, vcm) / rout;

        // node capacitors
        I(n1p, vcm) <+ c1node * ddt(V(n1p, vcm));
        I(n1n, vcm) <+ c1node * ddt(V(n1n, vcm));
        I(outp, vcm) <+ c2node * ddt(V(outp, vcm));
        I(outn, vcm) <+ c2node * ddt(V(outn, vcm));
    end
endmodule
