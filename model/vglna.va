// -----------------------------------------------------------------------------
// vglna.va    Small-signal equivalent circuit of the amplifier
// -----------------------------------------------------------------------------
// Continuous time and small signal only. One .model card holds one gain code
// at one corner; measure.model fits the cards from the block testbenches.
// The drains' admittance on V(OUTP) is carried to second order in w/w0 about
// the band centre, so the model holds in AC and noise analyses and means
// nothing in a transient.

`include "constants.vams"
`include "disciplines.vams"

`define W0 1.5331e10

module vglna_model(rfin, rfout, vdd, vss);
    inout rfin, rfout, vdd, vss;
    electrical rfin, rfout, vdd, vss;
    electrical g, s, x, outp, outs, src;
    electrical dp2, ph;

    // ---- input loop ----
    parameter real lg     = 15n    from (0:inf);   // gate coil
    parameter real rlg    = 23     from [0:inf);   // its loss
    parameter real rin    = 0;                      // M1's input resistance beyond gm1 ldeg/cgs, noiseless
    parameter real rbias  = 10k    from (0:inf);   // gate bias feed
    parameter real cgs    = 0.23p  from (0:inf);   // M1 with the DC block in series
    parameter real cgd    = 30f    from [0:inf);   // M1 gate to X
    parameter real gm1    = 25m    from (0:inf);
    parameter real cm1    = 0;                      // transcapacitance, gm1's excess phase
    parameter real ldeg   = 0.12n  from (0:inf);
    parameter real rdeg   = 0.18   from [0:inf);
    parameter real gamma1 = 1.0    from [0:inf);   // M1 drain noise over 4kT gm1

    // ---- node X and the cascodes ----
    parameter real cx     = 0.5p;                   // X to ground, beyond what the cascodes take
    parameter real gx     = 20m    from (0:inf);    // transconductance of the conducting cascodes
    parameter real alpha  = 0      from [0:inf);    // split: OUTS current over OUTP current
    parameter real bxp    = 0;                      // quadrature part passed to OUTP (F)
    parameter real bxs    = 0;                      // and to OUTS
    parameter real grp    = 0;                      // OUTP to X: output conductance
    parameter real crp    = 0;                      // and capacitance, wiring included
    parameter real grs    = 0;                      // OUTS to X
    parameter real crs    = 0;
    parameter real gammac = 1.0    from [0:inf);    // channel noise over 4kT times each side's share of gx

    // ---- transformer ----
    parameter real lp     = 5n     from (0:inf);
    parameter real rp     = 7.7    from [0:inf);
    parameter real ls     = 2.6n   from (0:inf);
    parameter real rs     = 4.0    from [0:inf);
    parameter real k      = 0.3    from (-1:1);     // signed by the dots

    // ---- core and buffer admittance at the drains ----
    // Y = g + g2 (w/w0)^2 + j w (c + c2 (w/w0)^2) on V(OUTP), g + j w c on V(OUTS);
    // pp and ss are self terms, ps is OUTS voltage to OUTP current
    parameter real gpp = 0;     parameter real gpp2 = 0;  parameter real cpp = 0.66p; parameter real cpp2 = 0;
    parameter real gsp = 0;     parameter real gsp2 = 0;  parameter real csp = 0;     parameter real csp2 = 0;
    parameter real gps = 0;     parameter real cps = 0;
    parameter real gss = 1m;    parameter real css = 0.66p;
    parameter real rph    = 59     from (0:inf);    // phase network on OUTS, series R
    parameter real cph    = 4.8p   from [0:inf);    // and its DC block

    // ---- buffer ----
    parameter real abuf   = 0.86;                   // open-circuit follower gain
    parameter real rbuf   = 50     from (0:inf);    // output resistance
    parameter real csrc   = 0.2p   from [0:inf);    // capacitance at the follower's source
    parameter real cbuf   = 9.8p   from (0:inf);    // output DC block
    parameter real vnbuf  = 1e-18  from [0:inf);    // open-circuit output noise, V^2/Hz

    branch (rfin, g)   coil_gate;
    branch (s, vss)    coil_deg;
    branch (outp, vdd) coil_pri;
    branch (outs, vdd) coil_sec;

    real four_kt, mutual, gxp, gxs;

    analog begin
        four_kt = 4 * `P_K * $temperature;
        mutual  = k * sqrt(lp * ls);
        gxp     = gx / (1 + alpha);
        gxs     = gx * alpha / (1 + alpha);

        // input loop: Lg, the bias feed, Cgs and Cgd, gm1 Vgs drawn from X, Ldeg
        V(coil_gate) <+ (rlg + rin) * I(coil_gate) + lg * ddt(I(coil_gate));
        V(coil_gate) <+ white_noise(four_kt * rlg, "rlg");
        I(g, vss)    <+ V(g, vss) / rbias;
        I(g, vss)    <+ white_noise(four_kt / rbias, "rbias");
        I(g, s)      <+ cgs * ddt(V(g, s));
        I(g, x)      <+ cgd * ddt(V(g, x));
        I(x, s)      <+ gm1 * V(g, s) + cm1 * ddt(V(g, s));
        I(x, s)      <+ white_noise(four_kt * gamma1 * gm1, "m1");
        V(coil_deg)  <+ rdeg * I(coil_deg) + ldeg * ddt(I(coil_deg));
        V(coil_deg)  <+ white_noise(four_kt * rdeg, "rdeg");

        // node X: the cascodes pass gx V(x), split 1 : alpha between the drains,
        // each side with its own channel noise; the drains feed back through grp and grs.
        // The feedback is taken against VDD so that no DC flows in the model.
        I(x, vss)    <+ cx * ddt(V(x, vss));
        I(outp, x)   <+ -(gxp * V(x, vss) + bxp * ddt(V(x, vss)))
                        + grp * (V(outp, vdd) - V(x, vss)) + crp * ddt(V(outp, x));
        I(outs, x)   <+ -(gxs * V(x, vss) + bxs * ddt(V(x, vss)))
                        + grs * (V(outs, vdd) - V(x, vss)) + crs * ddt(V(outs, x));
        I(outp, x)   <+ white_noise(four_kt * gammac * gxp, "cascode_p");
        I(outs, x)   <+ white_noise(four_kt * gammac * gxs, "cascode_s");

        // transformer
        V(coil_pri)  <+ rp * I(coil_pri) + lp * ddt(I(coil_pri)) + mutual * ddt(I(coil_sec));
        V(coil_sec)  <+ rs * I(coil_sec) + ls * ddt(I(coil_sec)) + mutual * ddt(I(coil_pri));
        V(coil_pri)  <+ white_noise(four_kt * rp, "rp");
        V(coil_sec)  <+ white_noise(four_kt * rs, "rs");

        // drain admittance: dp2 is a 1 S node holding (jw/w0)^2 V(OUTP). OpenVAF
        // gave wrong AC results for a second such node on OUTS, and for currents
        // onto the coils' own branches to vdd, so only V(OUTP) has second-order
        // terms and the admittance flows to vss.
        I(dp2) <+ V(dp2) - ddt(ddt(V(outp, vdd))) / (`W0 * `W0);
        I(outp, vss) <+ gpp * V(outp, vdd) + cpp * ddt(V(outp, vdd))
                      - gpp2 * V(dp2) - cpp2 * ddt(V(dp2))
                      + gps * V(outs, vdd) + cps * ddt(V(outs, vdd));
        I(outs, vss) <+ gss * V(outs, vdd) + css * ddt(V(outs, vdd))
                      + gsp * V(outp, vdd) + csp * ddt(V(outp, vdd))
                      - gsp2 * V(dp2) - csp2 * ddt(V(dp2));
        I(outp, vss) <+ white_noise(four_kt * abs(gpp + gpp2), "gpp");
        I(outs, vss) <+ white_noise(four_kt * abs(gss), "gss");

        // phase network: rph in series with cph from OUTS to ground
        I(outs, ph)  <+ V(outs, ph) / rph;
        I(outs, ph)  <+ white_noise(four_kt / rph, "rph");
        I(ph, vss)   <+ cph * ddt(V(ph, vss));

        // buffer: abuf V(OUTP) behind rbuf and csrc, then the DC block
        I(src, vss)  <+ (V(src, vss) - abuf * V(outp, vdd)) / rbuf + csrc * ddt(V(src, vss));
        I(src, vss)  <+ white_noise(vnbuf / (rbuf * rbuf), "buffer");
        I(src, rfout) <+ cbuf * ddt(V(src, rfout));
    end
endmodule
