`include "constants.vams"
`include "disciplines.vams"

// siblna small-signal and weakly nonlinear model. Pins carry signals about
// the operating point, so both sit at 0 V DC; the defaults are the typical
// corner's parameters at its trimmed code (doc/model.rst names the run).

module siblna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout, g, f, x, out1;

    // input network
    parameter real cpad = 0.1064p from [0:inf);
    parameter real cin = 53.29p from (0:inf);
    parameter real cg = 2.126p from [0:inf);
    parameter real gg = 0.5496m from [0:inf);
    parameter real rf = 353.2 from (0:inf);
    parameter real cf = 5.847p from (0:inf);

    // core transconductance, to third order in the gate voltage
    parameter real gm1 = 92.8m from (0:inf);
    parameter real gm2 = 0.3744;
    parameter real gm3 = -1.031;

    // cascode M2: its current to third order in its gate-source swing, and node X's capacitance
    parameter real gc1 = 40.73m from (0:inf);
    parameter real gc2 = 0.1792;
    parameter real gc3 = -75.37m;
    parameter real cx = 1.442p from [0:inf);

    // OUT1 load: RL, the cascode and the bleed, and the capacitance at 666 MHz
    parameter real go = 9.739m from (0:inf);
    parameter real cout1 = 0.5396p from [0:inf);

    // source follower: open-circuit gain to third order, output conductance and
    // the output capacitance that gives its loss at 666 MHz
    parameter real abuf = 0.9674 from (0:inf);
    parameter real abuf2 = 10.48m;
    parameter real abuf3 = -25.89m;
    parameter real gbuf = 45.92m from (0:inf);
    parameter real cbuf = 1.465p from [0:inf);

    // white noise current densities, A^2/Hz, sized from .noise of the transistors
    parameter real ngate = 6.659e-24 from [0:inf);
    parameter real ncore = 3.103e-21 from [0:inf);
    parameter real nbuffer = 2.909e-21 from [0:inf);

    real vg, vo, u, core, cascode, open;

    analog begin
        vg = V(g);
        vo = V(out1);

        I(rfin) <+ cpad * ddt(V(rfin));
        I(rfin, g) <+ cin * ddt(V(rfin, g));
        I(g) <+ gg * vg + cg * ddt(vg);

        // feedback RF in series with CF, and the noise of RF
        I(g, f) <+ cf * ddt(V(g, f));
        I(f, out1) <+ V(f, out1) / rf;
        I(f, out1) <+ white_noise(4 * `P_K * $temperature / rf, "rf");

        // M1 draws its current from X, and M2 passes on what X's capacitance does not take
        u = -V(x);
        core = gm1 * vg + gm2 * vg * vg + gm3 * vg * vg * vg;
        cascode = gc1 * u + gc2 * u * u + gc3 * u * u * u;
        I(x) <+ core - cascode + cx * ddt(V(x));
        I(out1) <+ cascode;
        I(out1) <+ go * vo + cout1 * ddt(vo);

        open = abuf * vo + abuf2 * vo * vo + abuf3 * vo * vo * vo;
        I(rfout) <+ gbuf * (V(rfout) - open) + cbuf * ddt(V(rfout));

        I(g) <+ white_noise(ngate, "gate");
        I(out1) <+ white_noise(ncore, "core");
        I(rfout) <+ white_noise(nbuffer, "buffer");
    end
endmodule
