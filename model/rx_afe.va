// Receiver front-end model

// OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them wrong, so
// every filter here is continuous time: internal nodes whose voltages are the states.
`include "disciplines.vams"
`include "constants.vams"

module rx_afe_va(pd, outp, outn, vdd, vss);
    inout pd, outp, outn, vdd, vss;
    electrical pd, outp, outn, vdd, vss;
    // states: mean of the input current, TIA, three Cherry-Hooper stages, buffer, supply paths
    electrical navg, y0, y1, z1, y2, z2, y3, z3, y4, z4, y5, ys0a, ys0, ys1, ys2a, ys2, nf;

    // Defaults are the typical corner's fit, rounded. Fit each corner with the model bench.

    // input: the TIA holds pd at vpd0 through its closed-loop input resistance rin
    parameter real vpd0 = 0.624 from (0:inf);
    parameter real rin = 10 from (0:inf);
    // TIA: low-frequency differential transimpedance (ohm, signed), second-order response and a real pole
    parameter real zt0 = -919;
    parameter real f0_tia = 5.16e+09 from (0:inf);
    parameter real q_tia = 1.23 from (0:inf);
    parameter real fp_tia = 3.47e+09 from (0:inf);
    // Cherry-Hooper stages: signed gain, pole-pair frequency and quality factor each
    parameter real a1 = 1.73;
    parameter real f1 = 4.42e+09 from (0:inf);
    parameter real q1 = 0.837 from (0:inf);
    parameter real a2 = 2.45;
    parameter real f2 = 5.24e+09 from (0:inf);
    parameter real q2 = 0.865 from (0:inf);
    parameter real a3 = 0.222;
    parameter real f3 = 6.27e+09 from (0:inf);
    parameter real q3 = 0.889 from (0:inf);
    // output buffer: signed gain and its pole with the slicer load
    parameter real ab = -2;
    parameter real fb = 5.22e+09 from (0:inf);
    // cancellation loop: small-signal low corner, and the output offset that it leaves
    parameter real f_low = 1.54e+05 from (0:inf);
    parameter real voff = -0.000489;
    // output: common mode, differential limits above and below zero, drive resistance
    parameter real vcm = 0.646;
    parameter real vlim_p = 0.151 from (0:inf);
    parameter real vlim_n = 0.114 from (0:inf);
    parameter real rout = 10 from (0:inf);
    // input noise current density: s1 / f + s0 + s2 f^2 (A^2/Hz)
    parameter real s1 = 1.05e-15 from [0:inf);
    parameter real s0 = 8.22e-23 from [0:inf);
    parameter real s2 = 7.66e-42 from [0:inf);
    // supply to differential output on the mean: ks0 on two lead-lags (1 + s / wz) / (1 + s / wp), the zeros signed
    parameter real ks0 = -0.0329;
    parameter real fz_s = -2.18e+09 exclude 0;
    parameter real fp_s = 2.14e+09 from (0:inf);
    parameter real fz_sb = -2.18e+09 exclude 0;
    parameter real fp_sb = 2.14e+09 from (0:inf);
    // supply terms that grow with the signal excursion e (A): k1 e on a lead-lag, k2 e^2 on two
    parameter real k1 = 9.79e+03;
    parameter real fz_s1 = -6.92e+09 exclude 0;
    parameter real fp_s1 = 3.96e+10 from (0:inf);
    parameter real k2 = 7.71e+06;
    parameter real fz_s2a = -2.65e+09 exclude 0;
    parameter real fp_s2a = 1.28e+09 from (0:inf);
    parameter real fz_s2b = -2.65e+09 exclude 0;
    parameter real fp_s2b = 1.28e+09 from (0:inf);
    // supply current: idd0 at vdd0 on the mean, slope gdd, and its rise with the excursion (ki1 e + ki2 e^2)
    parameter real vdd0 = 1.2 from (0:inf);
    parameter real idd0 = 0.00795 from [0:inf);
    parameter real gdd = 0.0176 from [0:inf);
    parameter real ki1 = 1.06;
    parameter real ki2 = 1.03e+05;

    // scale of the mean-current state, so that it reads in volts
    localparam real ravg = 1000;

    real w_low, w0, w1, w2, w3, wb, gain, i_light, i_sig, e, vs, vlin, vd;

    analog begin
        w_low = 2 * `M_PI * f_low;
        w0 = 2 * `M_PI * f0_tia;
        w1 = 2 * `M_PI * f1;
        w2 = 2 * `M_PI * f2;
        w3 = 2 * `M_PI * f3;
        wb = 2 * `M_PI * fb;
        gain = zt0 * a1 * a2 * a3 * ab;

        // input current: the photocurrent that the model supplies into pd
        I(pd, vss) <+ (V(pd, vss) - vpd0) / rin;
        i_light = (vpd0 - V(pd, vss)) / rin;

        // input noise: flicker s1, white s0, and s2 f^2 as a white voltage on nf differentiated into pd
        I(pd, vss) <+ flicker_noise(s1, 1.0, "input_flicker");
        I(pd, vss) <+ white_noise(s0, "input_white");
        // The shaping node is referred to vss: ngspice's noise analysis dropped the ddt of a
        // ground-referred internal node in a trial, while the same node on vss came through.
        I(nf, vss) <+ V(nf, vss);
        I(nf, vss) <+ white_noise(1.0, "input_rising");
        I(pd, vss) <+ sqrt(s2) / (2 * `M_PI) * ddt(V(nf, vss));

        // current left for the TIA after the cancellation loop's share
        i_sig = i_light - V(navg) / ravg;

        // TIA: zt0 / (1 + s / wp) w0^2 / (s^2 + s w0 / Q + w0^2), with z1 = y1' / w0
        I(y0) <+ V(y0) - zt0 * i_sig + ddt(V(y0)) / (2 * `M_PI * fp_tia);
        I(z1) <+ V(z1) - ddt(V(y1)) / w0;
        I(y1) <+ V(y1) - V(y0) + V(z1) / q_tia + ddt(V(z1)) / w0;

        // Cherry-Hooper stages: a_k w_k^2 / (s^2 + s w_k / Q_k + w_k^2) each
        I(z2) <+ V(z2) - ddt(V(y2)) / w1;
        I(y2) <+ V(y2) - a1 * V(y1) + V(z2) / q1 + ddt(V(z2)) / w1;
        I(z3) <+ V(z3) - ddt(V(y3)) / w2;
        I(y3) <+ V(y3) - a2 * V(y2) + V(z3) / q2 + ddt(V(z3)) / w2;
        I(z4) <+ V(z4) - ddt(V(y4)) / w3;
        I(y4) <+ V(y4) - a3 * V(y3) + V(z4) / q3 + ddt(V(z4)) / w3;

        // buffer: ab / (1 + s / wb)
        I(y5) <+ V(y5) - ab * V(y4) + ddt(V(y5)) / wb;

        // supply paths, each a lead-lag on the supply
        vs = V(vdd, vss) - vdd0;
        I(ys0a) <+ V(ys0a) - ks0 * (vs + ddt(vs) / (2 * `M_PI * fz_s)) + ddt(V(ys0a)) / (2 * `M_PI * fp_s);
        I(ys0) <+ V(ys0) - (V(ys0a) + ddt(V(ys0a)) / (2 * `M_PI * fz_sb)) + ddt(V(ys0)) / (2 * `M_PI * fp_sb);
        I(ys1) <+ V(ys1) - (vs + ddt(vs) / (2 * `M_PI * fz_s1)) + ddt(V(ys1)) / (2 * `M_PI * fp_s1);
        I(ys2a) <+ V(ys2a) - (vs + ddt(vs) / (2 * `M_PI * fz_s2a)) + ddt(V(ys2a)) / (2 * `M_PI * fp_s2a);
        I(ys2) <+ V(ys2) - (V(ys2a) + ddt(V(ys2a)) / (2 * `M_PI * fz_s2b)) + ddt(V(ys2)) / (2 * `M_PI * fp_s2b);

        // excursion: the TIA's output over its gain
        e = V(y1) / zt0;

        // differential output, limited to vlim_p above and vlim_n below zero
        vlin = V(y5);
        if (vlin > 0)
            vd = vlim_p * tanh(vlin / vlim_p);
        else
            vd = vlim_n * tanh(vlin / vlim_n);

        // cancellation loop: integrate the limited output into the current taken from the input
        // On small signals this is a high-pass on the input current with its corner at f_low.
        // When the output limits, the loop slows down as the transistors' loop does.
        I(navg) <+ ddt(V(navg)) / w_low - ravg * (vd - voff) / gain;

        // supply terms
        // They are added after the limit because their gains at the bit levels were fitted on
        // the transistors' compressed chain.
        vd = vd + V(ys0) + k1 * e * V(ys1) + k2 * e * e * V(ys2);
        I(outp, vss) <+ (V(outp, vss) - (vcm + vd / 2)) / rout;
        I(outn, vss) <+ (V(outn, vss) - (vcm - vd / 2)) / rout;

        // supply current
        I(vdd, vss) <+ idd0 + gdd * vs + ki1 * e + ki2 * e * e;
    end
endmodule
