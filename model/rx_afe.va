// Receiver front-end model

// OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them wrong, so
// every filter here is continuous time: internal nodes whose voltages are the states.
`include "disciplines.vams"
`include "constants.vams"

module rx_afe_va(pd, outp, outn, vdd, vss);
    inout pd, outp, outn, vdd, vss;
    electrical pd, outp, outn, vdd, vss;
    // states: mean of the input current, TIA, three Cherry-Hooper stages, buffer, supply paths
    electrical navg, y1, z1, y2, z2, y3, z3, y4, z4, y5, ys0, ys1, nf;

    // input: the TIA holds pd at vpd0 through its closed-loop input resistance rin
    parameter real vpd0 = 0.6 from (0:inf);
    parameter real rin = 10 from (0:inf);
    // TIA: low-frequency differential transimpedance (ohm), second-order response
    parameter real zt0 = 1000 from (0:inf);
    parameter real f0_tia = 6e9 from (0:inf);
    parameter real q_tia = 0.6 from (0:inf);
    // Cherry-Hooper stages: gain, pole-pair frequency and quality factor each
    parameter real a1 = 1.5 from (0:inf);
    parameter real f1 = 10e9 from (0:inf);
    parameter real q1 = 0.6 from (0:inf);
    parameter real a2 = 1.5 from (0:inf);
    parameter real f2 = 10e9 from (0:inf);
    parameter real q2 = 0.6 from (0:inf);
    parameter real a3 = 1.5 from (0:inf);
    parameter real f3 = 10e9 from (0:inf);
    parameter real q3 = 0.6 from (0:inf);
    // output buffer: gain and its pole with the slicer load
    parameter real ab = 0.8 from (0:inf);
    parameter real fb = 15e9 from (0:inf);
    // cancellation loop: low corner of the high-pass on the mean input current, residual offset
    parameter real f_low = 250e3 from (0:inf);
    parameter real voff = 0;
    // output: common mode, differential limit, drive resistance
    parameter real vcm = 0.6;
    parameter real vlim = 0.5 from (0:inf);
    parameter real rout = 10 from (0:inf);
    // input noise current density: s0 + s2 f^2 (A^2/Hz)
    parameter real s0 = 1e-22 from [0:inf);
    parameter real s2 = 0 from [0:inf);
    // supply path on the mean: gain ks0 from vdd to the differential output, zero fz_s, pole fp_s
    parameter real ks0 = 0.01;
    parameter real fz_s = 1e9 from (0:inf);
    parameter real fp_s = 10e9 from (0:inf);
    // supply path that grows with the signal excursion e (A): (k1 e + k2 e^2), pole f_s1
    parameter real k1 = 0;
    parameter real k2 = 0;
    parameter real f_s1 = 10e9 from (0:inf);
    // supply current: idd0 at vdd0, with slope gdd
    parameter real vdd0 = 1.2 from (0:inf);
    parameter real idd0 = 10e-3 from [0:inf);
    parameter real gdd = 8e-3 from [0:inf);

    // scale of the mean-current state, so that it reads in volts
    localparam real ravg = 1000;

    real w_low, w0, w1, w2, w3, wb, i_light, i_sig, e, vs, vlin, vd;

    analog begin
        w_low = 2 * `M_PI * f_low;
        w0 = 2 * `M_PI * f0_tia;
        w1 = 2 * `M_PI * f1;
        w2 = 2 * `M_PI * f2;
        w3 = 2 * `M_PI * f3;
        wb = 2 * `M_PI * fb;

        // input current: the photocurrent that the model supplies into pd
        I(pd, vss) <+ (V(pd, vss) - vpd0) / rin;
        i_light = (vpd0 - V(pd, vss)) / rin;

        // input noise: white s0, and s2 f^2 as a white voltage on nf differentiated into pd
        I(pd, vss) <+ white_noise(s0, "input_white");
        I(nf) <+ V(nf);
        I(nf) <+ white_noise(1.0, "input_rising");
        I(pd, vss) <+ sqrt(s2) / (2 * `M_PI) * ddt(V(nf));

        // cancellation loop: i_avg follows the input with corner f_low, and the TIA sees the rest
        I(navg) <+ V(navg) - ravg * i_light;
        I(navg) <+ ddt(V(navg)) / w_low;
        i_sig = i_light - V(navg) / ravg;

        // TIA: zt0 w0^2 / (s^2 + s w0 / Q + w0^2), with z1 = y1' / w0
        I(z1) <+ V(z1) - ddt(V(y1)) / w0;
        I(y1) <+ V(y1) - zt0 * i_sig + V(z1) / q_tia + ddt(V(z1)) / w0;

        // Cherry-Hooper stages: a_k w_k^2 / (s^2 + s w_k / Q_k + w_k^2) each
        I(z2) <+ V(z2) - ddt(V(y2)) / w1;
        I(y2) <+ V(y2) - a1 * V(y1) + V(z2) / q1 + ddt(V(z2)) / w1;
        I(z3) <+ V(z3) - ddt(V(y3)) / w2;
        I(y3) <+ V(y3) - a2 * V(y2) + V(z3) / q2 + ddt(V(z3)) / w2;
        I(z4) <+ V(z4) - ddt(V(y4)) / w3;
        I(y4) <+ V(y4) - a3 * V(y3) + V(z4) / q3 + ddt(V(z4)) / w3;

        // buffer: ab / (1 + s / wb)
        I(y5) <+ V(y5) - ab * V(y4) + ddt(V(y5)) / wb;

        // supply on the mean: ks0 (1 + s / wz) / (1 + s / wp)
        vs = V(vdd, vss) - vdd0;
        I(ys0) <+ V(ys0) - ks0 * (vs + ddt(vs) / (2 * `M_PI * fz_s)) + ddt(V(ys0)) / (2 * `M_PI * fp_s);
        // supply with the signal excursion: the TIA's output over its gain is the excursion
        I(ys1) <+ V(ys1) - vs + ddt(V(ys1)) / (2 * `M_PI * f_s1);
        e = V(y1) / zt0;

        // differential output with its offset and supply terms, limited to +-vlim
        vlin = V(y5) + voff + V(ys0) + (k1 * e + k2 * e * e) * V(ys1);
        vd = vlim * tanh(vlin / vlim);
        I(outp, vss) <+ (V(outp, vss) - (vcm + vd / 2)) / rout;
        I(outn, vss) <+ (V(outn, vss) - (vcm - vd / 2)) / rout;

        // supply current
        I(vdd, vss) <+ idd0 + gdd * vs;
    end
endmodule
