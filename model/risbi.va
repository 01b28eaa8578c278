// RISBI behavioural model: three leapfrog resonators of MOSFET-C integrators, in half-circuit form.
// Every node voltage is the deviation of one side from its common mode, so a differential signal is
// twice it. Each integrator inverts, and a crossed pair of wires in the filter is a sign change here.

`include "constants.vams"
`include "disciplines.vams"

// inverting integrator: summing node s, lead node z, output o, OTA nodes p (dominant pole) and q (zero and second pole)
`define INTEGRATOR(s, z, o, p, q) \
    I(s, z) <+ V(s, z) / rz; \
    I(z, o) <+ ddt(c * V(z, o)); \
    I(s) <+ ddt(cn * V(s)); \
    I(p) <+ V(p) + a0 * V(s) + ddt(V(p)) / (2 * `M_PI * ota_fp1); \
    I(q) <+ V(q) + ota_tp * ddt(V(q)) - V(p) - ota_tz * ddt(V(p)); \
    V(o) <+ clip(V(q), ota_vlim, ota_sharp);

module risbi(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical xs1, xz1, xo1, xp1, xq1, ys1, yz1, yo1, yp1, yq1;
    electrical xs2, xz2, xo2, xp2, xq2, ys2, yz2, yo2, yp2, yq2;
    electrical xs3, xz3, xo3, xp3, xq3, ys3, yz3, yo3, yp3, yq3;

    // tune code and the control voltages it gives
    parameter integer code = 31 from [0:63];
    parameter real vd0 = 0.2 from (0:inf);       // VC1 - VC2 at code 0
    parameter real vd_step = 5m from (0:inf);    // VC1 - VC2 per code step
    parameter real vcm_v = 0.75;

    // MOS resistors: G = vd (g0 + g1 vd + g2 vd^2), odd terms a3 and a5 in the differential voltage,
    // each a quadratic in vd, and the feed capacitance cf = cf0 + cf1 vd of the channel under the gate
    parameter real r1_g0 = 40u, r1_g1 = 0, r1_g2 = 0, r1_a30 = 0, r1_a31 = 0, r1_a32 = 0, r1_a50 = 0, r1_a51 = 0, r1_a52 = 0;
    parameter real r5_g0 = 8u, r5_g1 = 0, r5_g2 = 0, r5_a30 = 0, r5_a31 = 0, r5_a32 = 0, r5_a50 = 0, r5_a51 = 0, r5_a52 = 0;
    parameter real r10_g0 = 4u, r10_g1 = 0, r10_g2 = 0, r10_a30 = 0, r10_a31 = 0, r10_a32 = 0, r10_a50 = 0, r10_a51 = 0, r10_a52 = 0;
    parameter real r20_g0 = 2u, r20_g1 = 0, r20_g2 = 0, r20_a30 = 0, r20_a31 = 0, r20_a32 = 0, r20_a50 = 0, r20_a51 = 0, r20_a52 = 0;
    // input resistor's conductance per volt of the inputs' common mode above vcm, a quadratic in vd
    parameter real r5_kcm0 = 0, r5_kcm1 = 0, r5_kcm2 = 0;
    parameter real r1_cf0 = 0, r1_cf1 = 0, r5_cf0 = 0, r5_cf1 = 0, r10_cf0 = 0, r10_cf1 = 0, r20_cf0 = 0, r20_cf1 = 0;

    // integrator: capacitor with its lead resistor, summing-node capacitance
    parameter real c = 48.8p from (0:inf);
    parameter real rz = 600;                     // lead resistance, kit rppd plus the drawn integrator's own loss
    parameter real cn = 1p from [0:inf);

    // OTA: DC gain, dominant pole, the time constants of a zero and a second pole that give its phase at
    // the tone, output limit per side and the sharpness of its knee
    parameter real a0 = 1e4 from (0:inf);
    parameter real ota_fp1 = 1.2k from (0:inf);
    parameter real ota_tz = 0 from [0:inf);
    parameter real ota_tp = 0 from [0:inf);
    parameter real ota_vlim = 0.6 from (0:inf);
    parameter real ota_sharp = 4 from (0:inf);

    real vd, vin, vic, i_in;
    real g1, g5, g10, g20, k1, k5, k10, k20, m1, m5, m10, m20, f1, f5, f10, f20;

    // per-side current of a MOS resistor for a per-side voltage u across it
    analog function real mrc;
        input u, g, a3, a5;
        real u, g, a3, a5;
        mrc = g * u * (1 + a3 * 4 * u * u + a5 * 16 * u * u * u * u);
    endfunction

    // smooth output limit: linear below vlim, flat above it
    analog function real clip;
        input v, vlim, sharp;
        real v, vlim, sharp;
        clip = v / pow(1 + pow(abs(v / vlim), sharp), 1 / sharp);
    endfunction

    analog begin
        vd = vd0 + vd_step * code;

        // MOS resistors at this code: G = vd (g0 + g1 vd + g2 vd^2), and the odd terms in the differential
        // voltage across them, a3 and a5, each a quadratic in vd
        g1 = vd * (r1_g0 + r1_g1 * vd + r1_g2 * vd * vd);
        g5 = vd * (r5_g0 + r5_g1 * vd + r5_g2 * vd * vd);
        g10 = vd * (r10_g0 + r10_g1 * vd + r10_g2 * vd * vd);
        g20 = vd * (r20_g0 + r20_g1 * vd + r20_g2 * vd * vd);
        k1 = r1_a30 + r1_a31 * vd + r1_a32 * vd * vd;
        k5 = r5_a30 + r5_a31 * vd + r5_a32 * vd * vd;
        k10 = r10_a30 + r10_a31 * vd + r10_a32 * vd * vd;
        k20 = r20_a30 + r20_a31 * vd + r20_a32 * vd * vd;
        m1 = r1_a50 + r1_a51 * vd + r1_a52 * vd * vd;
        m5 = r5_a50 + r5_a51 * vd + r5_a52 * vd * vd;
        m10 = r10_a50 + r10_a51 * vd + r10_a52 * vd * vd;
        m20 = r20_a50 + r20_a51 * vd + r20_a52 * vd * vd;
        f1 = r1_cf0 + r1_cf1 * vd;
        f5 = r5_cf0 + r5_cf1 * vd;
        f10 = r10_cf0 + r10_cf1 * vd;
        f20 = r20_cf0 + r20_cf1 * vd;

        // input resistor, drawn from the pins
        vin = V(inp, inn) / 2;
        vic = (V(inp) + V(inn)) / 2 - V(vcm);
        i_in = mrc(vin - V(xs1), g5 * (1 + (r5_kcm0 + r5_kcm1 * vd + r5_kcm2 * vd * vd) * vic), k5, m5);
        I(inp) <+ i_in;
        I(inn) <+ -i_in;
        I(xs1) <+ -i_in + ddt(f5 * vin);

        // Each resistor's channel lies under its gate, so the current that reaches the summing node lags.
        // To first order it is G u less cf times the rate of the far side's voltage (cf = a sixth of the gate's).

        // damping and coupling resistors, a crossed pair taking the inverted x state as it is
        I(xs1) <+ -mrc(V(xo1) - V(xs1), g10, k10, m10) - mrc(V(xo2) - V(xs1), g10, k10, m10) + ddt(f10 * (V(xo1) + V(xo2)));
        I(xs2) <+ -mrc(-V(xo1) - V(xs2), g20, k20, m20) - mrc(V(xo3) - V(xs2), g20, k20, m20) + ddt(f20 * (V(xo3) - V(xo1)));
        I(xs3) <+ -mrc(-V(xo2) - V(xs3), g10, k10, m10) - mrc(V(xo3) - V(xs3), g10, k10, m10) + ddt(f10 * (V(xo3) - V(xo2)));

        // each resonator's own loop, x into the second integrator and y back into the first
        I(ys1) <+ -mrc(-V(xo1) - V(ys1), g1, k1, m1) - ddt(f1 * V(xo1));
        I(xs1) <+ -mrc(V(yo1) - V(xs1), g1, k1, m1) + ddt(f1 * V(yo1));
        I(ys2) <+ -mrc(-V(xo2) - V(ys2), g1, k1, m1) - ddt(f1 * V(xo2));
        I(xs2) <+ -mrc(V(yo2) - V(xs2), g1, k1, m1) + ddt(f1 * V(yo2));
        I(ys3) <+ -mrc(-V(xo3) - V(ys3), g1, k1, m1) - ddt(f1 * V(xo3));
        I(xs3) <+ -mrc(V(yo3) - V(xs3), g1, k1, m1) + ddt(f1 * V(yo3));

        `INTEGRATOR(xs1, xz1, xo1, xp1, xq1)
        `INTEGRATOR(ys1, yz1, yo1, yp1, yq1)
        `INTEGRATOR(xs2, xz2, xo2, xp2, xq2)
        `INTEGRATOR(ys2, yz2, yo2, yp2, yq2)
        `INTEGRATOR(xs3, xz3, xo3, xp3, xq3)
        `INTEGRATOR(ys3, yz3, yo3, yp3, yq3)

        // outputs about vcm; x3 is -2 V(xo3) differentially
        V(vcm) <+ vcm_v;
        V(outp, vcm) <+ -V(xo3);
        V(outn, vcm) <+ V(xo3);
    end
endmodule

// One resonator of the filter on its own, damped and driven through exact resistors rd as in the resonator's
// bench, so that the integrating capacitance can be set from that bench through the model's own equations
module risbi_resonator(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical xs, xz, xo, xp, xq, ys, yz, yo, yp, yq;

    parameter real g = 12u from (0:inf);         // loop MOS resistor's conductance at the code
    parameter real cf = 0;                       // and its feed capacitance
    parameter real rd = 800k from (0:inf);
    parameter real c = 48.8p from (0:inf);
    parameter real rz = 600;                     // lead resistance, kit rppd plus the drawn integrator's own loss
    parameter real cn = 1p from [0:inf);
    parameter real a0 = 1e4 from (0:inf);
    parameter real ota_fp1 = 1.2k from (0:inf);
    parameter real ota_tz = 0 from [0:inf);
    parameter real ota_tp = 0 from [0:inf);
    parameter real ota_vlim = 0.6 from (0:inf);
    parameter real ota_sharp = 4 from (0:inf);

    real vin;

    analog function real clip;
        input v, vlim, sharp;
        real v, vlim, sharp;
        clip = v / pow(1 + pow(abs(v / vlim), sharp), 1 / sharp);
    endfunction

    analog begin
        vin = V(inp, inn) / 2;
        I(inp) <+ (vin - V(xs)) / rd;
        I(inn) <+ -(vin - V(xs)) / rd;
        I(xs) <+ -(vin - V(xs)) / rd - (V(xo) - V(xs)) / rd - g * (V(yo) - V(xs)) + ddt(cf * V(yo));
        I(ys) <+ -g * (-V(xo) - V(ys)) - ddt(cf * V(xo));

        `INTEGRATOR(xs, xz, xo, xp, xq)
        `INTEGRATOR(ys, yz, yo, yp, yq)

        V(outp) <+ -V(xo);
        V(outn) <+ V(xo);
    end
endmodule
