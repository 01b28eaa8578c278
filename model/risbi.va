// RISBI behavioural model: three leapfrog resonators of MOSFET-C integrators, in half-circuit form.
// Every node voltage is the deviation of one side from its common mode, so a differential signal is
// twice it. Each integrator inverts, and a crossed pair of wires in the filter is a sign change here.

`include "constants.vams"
`include "disciplines.vams"

// inverting integrator: summing node s, lead node z, output o, OTA nodes p (dominant pole), q (zero and second
// pole), u (ahead of the output impedance) and k (inside it)
`define INTEGRATOR(s, z, o, p, q, u, k) \
    I(s, z) <+ V(s, z) / rz_at; \
    I(z, o) <+ ddt(c_at * V(z, o)); \
    I(s) <+ ddt(cn_at * V(s)); \
    I(z) <+ ddt(cz_at * V(z)); \
    I(o) <+ ddt(co_at * V(o)); \
    I(p) <+ V(p) + a0_at * V(s) + ddt(V(p)) / (2 * `M_PI * fp1_at); \
    I(q) <+ V(q) + tp_at * ddt(V(q)) - V(p) - tz_at * ddt(V(p)); \
    V(u) <+ clip(V(q), vlim_at, sharp_at); \
    I(u, k) <+ V(u, k) / rout_at; \
    I(k, o) <+ V(k, o) / rdc_at + ddt(cout_at * V(k, o));

// a parameter at the run's temperature: its value at tnom, and first and second order terms per kelvin
`define AT(p, t1, t2) ((p) + (t1) * dt + (t2) * dt * dt)

module risbi(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical xs1, xz1, xo1, xp1, xq1, xu1, xk1, ys1, yz1, yo1, yp1, yq1, yu1, yk1;
    electrical xs2, xz2, xo2, xp2, xq2, xu2, xk2, ys2, yz2, yo2, yp2, yq2, yu2, yk2;
    electrical xs3, xz3, xo3, xp3, xq3, xu3, xk3, ys3, yz3, yo3, yp3, yq3, yu3, yk3;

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
    // what each terminal sees to the common mode beyond G: conductance gt (a quadratic in vd) and capacitance
    // ct (linear in vd)
    parameter real r1_gt0 = 0, r1_gt1 = 0, r1_gt2 = 0, r1_ct0 = 0, r1_ct1 = 0;
    parameter real r5_gt0 = 0, r5_gt1 = 0, r5_gt2 = 0, r5_ct0 = 0, r5_ct1 = 0;
    parameter real r10_gt0 = 0, r10_gt1 = 0, r10_gt2 = 0, r10_ct0 = 0, r10_ct1 = 0;
    parameter real r20_gt0 = 0, r20_gt1 = 0, r20_gt2 = 0, r20_ct0 = 0, r20_ct1 = 0;

    // integrator: capacitor with its lead resistor, summing-node capacitance
    parameter real c = 48.8p from (0:inf);
    parameter real rz = 600;                     // lead resistance, the kit's rppd
    parameter real cn = 1p from [0:inf);
    // the layout's capacitance at the lead node and at the output, per side to the common mode
    parameter real cz = 0 from [0:inf);
    parameter real co = 0 from [0:inf);

    // OTA: DC gain, dominant pole, the time constants of a zero and a second pole that give its excess phase
    // over the band, output impedance (rout in series with rdc and cout in parallel), output limit per side and
    // the sharpness of its knee
    parameter real a0 = 1e4 from (0:inf);
    parameter real ota_fp1 = 1.2k from (0:inf);
    parameter real ota_tz = 0 from [0:inf);
    parameter real ota_tp = 0 from [0:inf);
    parameter real ota_rout = 1 from (0:inf);
    parameter real ota_rdc = 1 from (0:inf);
    parameter real ota_cout = 0 from [0:inf);
    parameter real ota_vlim = 0.6 from (0:inf);
    parameter real ota_sharp = 4 from (0:inf);

    // Temperature: every parameter above except code is its value at tnom (C), and p_t1 and p_t2 give
    // p + p_t1 dt + p_t2 dt^2 at the run's temperature, dt = T - tnom.
    parameter real tnom = 27;
    parameter real vd0_t1 = 0, vd0_t2 = 0, vd_step_t1 = 0, vd_step_t2 = 0, vcm_v_t1 = 0, vcm_v_t2 = 0;
    parameter real r1_g0_t1 = 0, r1_g1_t1 = 0, r1_g2_t1 = 0, r1_a30_t1 = 0, r1_a31_t1 = 0, r1_a32_t1 = 0,
        r1_a50_t1 = 0, r1_a51_t1 = 0, r1_a52_t1 = 0, r1_cf0_t1 = 0, r1_cf1_t1 = 0,
        r1_gt0_t1 = 0, r1_gt1_t1 = 0, r1_gt2_t1 = 0, r1_ct0_t1 = 0, r1_ct1_t1 = 0;
    parameter real r1_g0_t2 = 0, r1_g1_t2 = 0, r1_g2_t2 = 0, r1_a30_t2 = 0, r1_a31_t2 = 0, r1_a32_t2 = 0,
        r1_a50_t2 = 0, r1_a51_t2 = 0, r1_a52_t2 = 0, r1_cf0_t2 = 0, r1_cf1_t2 = 0,
        r1_gt0_t2 = 0, r1_gt1_t2 = 0, r1_gt2_t2 = 0, r1_ct0_t2 = 0, r1_ct1_t2 = 0;
    parameter real r5_g0_t1 = 0, r5_g1_t1 = 0, r5_g2_t1 = 0, r5_a30_t1 = 0, r5_a31_t1 = 0, r5_a32_t1 = 0,
        r5_a50_t1 = 0, r5_a51_t1 = 0, r5_a52_t1 = 0, r5_cf0_t1 = 0, r5_cf1_t1 = 0,
        r5_gt0_t1 = 0, r5_gt1_t1 = 0, r5_gt2_t1 = 0, r5_ct0_t1 = 0, r5_ct1_t1 = 0;
    parameter real r5_g0_t2 = 0, r5_g1_t2 = 0, r5_g2_t2 = 0, r5_a30_t2 = 0, r5_a31_t2 = 0, r5_a32_t2 = 0,
        r5_a50_t2 = 0, r5_a51_t2 = 0, r5_a52_t2 = 0, r5_cf0_t2 = 0, r5_cf1_t2 = 0,
        r5_gt0_t2 = 0, r5_gt1_t2 = 0, r5_gt2_t2 = 0, r5_ct0_t2 = 0, r5_ct1_t2 = 0;
    parameter real r10_g0_t1 = 0, r10_g1_t1 = 0, r10_g2_t1 = 0, r10_a30_t1 = 0, r10_a31_t1 = 0, r10_a32_t1 = 0,
        r10_a50_t1 = 0, r10_a51_t1 = 0, r10_a52_t1 = 0, r10_cf0_t1 = 0, r10_cf1_t1 = 0,
        r10_gt0_t1 = 0, r10_gt1_t1 = 0, r10_gt2_t1 = 0, r10_ct0_t1 = 0, r10_ct1_t1 = 0;
    parameter real r10_g0_t2 = 0, r10_g1_t2 = 0, r10_g2_t2 = 0, r10_a30_t2 = 0, r10_a31_t2 = 0, r10_a32_t2 = 0,
        r10_a50_t2 = 0, r10_a51_t2 = 0, r10_a52_t2 = 0, r10_cf0_t2 = 0, r10_cf1_t2 = 0,
        r10_gt0_t2 = 0, r10_gt1_t2 = 0, r10_gt2_t2 = 0, r10_ct0_t2 = 0, r10_ct1_t2 = 0;
    parameter real r20_g0_t1 = 0, r20_g1_t1 = 0, r20_g2_t1 = 0, r20_a30_t1 = 0, r20_a31_t1 = 0, r20_a32_t1 = 0,
        r20_a50_t1 = 0, r20_a51_t1 = 0, r20_a52_t1 = 0, r20_cf0_t1 = 0, r20_cf1_t1 = 0,
        r20_gt0_t1 = 0, r20_gt1_t1 = 0, r20_gt2_t1 = 0, r20_ct0_t1 = 0, r20_ct1_t1 = 0;
    parameter real r20_g0_t2 = 0, r20_g1_t2 = 0, r20_g2_t2 = 0, r20_a30_t2 = 0, r20_a31_t2 = 0, r20_a32_t2 = 0,
        r20_a50_t2 = 0, r20_a51_t2 = 0, r20_a52_t2 = 0, r20_cf0_t2 = 0, r20_cf1_t2 = 0,
        r20_gt0_t2 = 0, r20_gt1_t2 = 0, r20_gt2_t2 = 0, r20_ct0_t2 = 0, r20_ct1_t2 = 0;
    parameter real r5_kcm0_t1 = 0, r5_kcm1_t1 = 0, r5_kcm2_t1 = 0, r5_kcm0_t2 = 0, r5_kcm1_t2 = 0, r5_kcm2_t2 = 0;
    parameter real c_t1 = 0, c_t2 = 0, rz_t1 = 0, rz_t2 = 0, cn_t1 = 0, cn_t2 = 0, a0_t1 = 0, a0_t2 = 0;
    parameter real cz_t1 = 0, cz_t2 = 0, co_t1 = 0, co_t2 = 0;
    parameter real ota_fp1_t1 = 0, ota_fp1_t2 = 0, ota_tz_t1 = 0, ota_tz_t2 = 0, ota_tp_t1 = 0, ota_tp_t2 = 0;
    parameter real ota_rout_t1 = 0, ota_rout_t2 = 0, ota_rdc_t1 = 0, ota_rdc_t2 = 0, ota_cout_t1 = 0, ota_cout_t2 = 0;
    parameter real ota_vlim_t1 = 0, ota_vlim_t2 = 0, ota_sharp_t1 = 0, ota_sharp_t2 = 0;

    real dt, vd, vin, vic, i_in;
    real g1, g5, g10, g20, k1, k5, k10, k20, m1, m5, m10, m20, f1, f5, f10, f20;
    real t1, t5, t10, t20, e1, e5, e10, e20;
    real c_at, rz_at, cn_at, cz_at, co_at, a0_at, fp1_at, tz_at, tp_at, rout_at, rdc_at, cout_at, vlim_at, sharp_at;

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
        dt = $temperature - `P_CELSIUS0 - tnom;
        vd = `AT(vd0, vd0_t1, vd0_t2) + `AT(vd_step, vd_step_t1, vd_step_t2) * code;

        // integrators and OTAs
        c_at = `AT(c, c_t1, c_t2);
        rz_at = `AT(rz, rz_t1, rz_t2);
        cn_at = `AT(cn, cn_t1, cn_t2);
        cz_at = max(`AT(cz, cz_t1, cz_t2), 0);
        co_at = max(`AT(co, co_t1, co_t2), 0);
        a0_at = `AT(a0, a0_t1, a0_t2);
        fp1_at = `AT(ota_fp1, ota_fp1_t1, ota_fp1_t2);
        tz_at = max(`AT(ota_tz, ota_tz_t1, ota_tz_t2), 0);
        tp_at = max(`AT(ota_tp, ota_tp_t1, ota_tp_t2), 0);
        rout_at = max(`AT(ota_rout, ota_rout_t1, ota_rout_t2), 1m);
        rdc_at = max(`AT(ota_rdc, ota_rdc_t1, ota_rdc_t2), 1m);
        cout_at = max(`AT(ota_cout, ota_cout_t1, ota_cout_t2), 0);
        vlim_at = `AT(ota_vlim, ota_vlim_t1, ota_vlim_t2);
        sharp_at = `AT(ota_sharp, ota_sharp_t1, ota_sharp_t2);

        // MOS resistors at this code: G = vd (g0 + g1 vd + g2 vd^2), and the odd terms in the differential
        // voltage across them, a3 and a5, each a quadratic in vd
        g1 = vd * (`AT(r1_g0, r1_g0_t1, r1_g0_t2) + `AT(r1_g1, r1_g1_t1, r1_g1_t2) * vd
            + `AT(r1_g2, r1_g2_t1, r1_g2_t2) * vd * vd);
        g5 = vd * (`AT(r5_g0, r5_g0_t1, r5_g0_t2) + `AT(r5_g1, r5_g1_t1, r5_g1_t2) * vd
            + `AT(r5_g2, r5_g2_t1, r5_g2_t2) * vd * vd);
        g10 = vd * (`AT(r10_g0, r10_g0_t1, r10_g0_t2) + `AT(r10_g1, r10_g1_t1, r10_g1_t2) * vd
            + `AT(r10_g2, r10_g2_t1, r10_g2_t2) * vd * vd);
        g20 = vd * (`AT(r20_g0, r20_g0_t1, r20_g0_t2) + `AT(r20_g1, r20_g1_t1, r20_g1_t2) * vd
            + `AT(r20_g2, r20_g2_t1, r20_g2_t2) * vd * vd);
        k1 = `AT(r1_a30, r1_a30_t1, r1_a30_t2) + `AT(r1_a31, r1_a31_t1, r1_a31_t2) * vd
            + `AT(r1_a32, r1_a32_t1, r1_a32_t2) * vd * vd;
        k5 = `AT(r5_a30, r5_a30_t1, r5_a30_t2) + `AT(r5_a31, r5_a31_t1, r5_a31_t2) * vd
            + `AT(r5_a32, r5_a32_t1, r5_a32_t2) * vd * vd;
        k10 = `AT(r10_a30, r10_a30_t1, r10_a30_t2) + `AT(r10_a31, r10_a31_t1, r10_a31_t2) * vd
            + `AT(r10_a32, r10_a32_t1, r10_a32_t2) * vd * vd;
        k20 = `AT(r20_a30, r20_a30_t1, r20_a30_t2) + `AT(r20_a31, r20_a31_t1, r20_a31_t2) * vd
            + `AT(r20_a32, r20_a32_t1, r20_a32_t2) * vd * vd;
        m1 = `AT(r1_a50, r1_a50_t1, r1_a50_t2) + `AT(r1_a51, r1_a51_t1, r1_a51_t2) * vd
            + `AT(r1_a52, r1_a52_t1, r1_a52_t2) * vd * vd;
        m5 = `AT(r5_a50, r5_a50_t1, r5_a50_t2) + `AT(r5_a51, r5_a51_t1, r5_a51_t2) * vd
            + `AT(r5_a52, r5_a52_t1, r5_a52_t2) * vd * vd;
        m10 = `AT(r10_a50, r10_a50_t1, r10_a50_t2) + `AT(r10_a51, r10_a51_t1, r10_a51_t2) * vd
            + `AT(r10_a52, r10_a52_t1, r10_a52_t2) * vd * vd;
        m20 = `AT(r20_a50, r20_a50_t1, r20_a50_t2) + `AT(r20_a51, r20_a51_t1, r20_a51_t2) * vd
            + `AT(r20_a52, r20_a52_t1, r20_a52_t2) * vd * vd;
        f1 = `AT(r1_cf0, r1_cf0_t1, r1_cf0_t2) + `AT(r1_cf1, r1_cf1_t1, r1_cf1_t2) * vd;
        f5 = `AT(r5_cf0, r5_cf0_t1, r5_cf0_t2) + `AT(r5_cf1, r5_cf1_t1, r5_cf1_t2) * vd;
        f10 = `AT(r10_cf0, r10_cf0_t1, r10_cf0_t2) + `AT(r10_cf1, r10_cf1_t1, r10_cf1_t2) * vd;
        f20 = `AT(r20_cf0, r20_cf0_t1, r20_cf0_t2) + `AT(r20_cf1, r20_cf1_t1, r20_cf1_t2) * vd;
        t1 = `AT(r1_gt0, r1_gt0_t1, r1_gt0_t2) + `AT(r1_gt1, r1_gt1_t1, r1_gt1_t2) * vd
            + `AT(r1_gt2, r1_gt2_t1, r1_gt2_t2) * vd * vd;
        t5 = `AT(r5_gt0, r5_gt0_t1, r5_gt0_t2) + `AT(r5_gt1, r5_gt1_t1, r5_gt1_t2) * vd
            + `AT(r5_gt2, r5_gt2_t1, r5_gt2_t2) * vd * vd;
        t10 = `AT(r10_gt0, r10_gt0_t1, r10_gt0_t2) + `AT(r10_gt1, r10_gt1_t1, r10_gt1_t2) * vd
            + `AT(r10_gt2, r10_gt2_t1, r10_gt2_t2) * vd * vd;
        t20 = `AT(r20_gt0, r20_gt0_t1, r20_gt0_t2) + `AT(r20_gt1, r20_gt1_t1, r20_gt1_t2) * vd
            + `AT(r20_gt2, r20_gt2_t1, r20_gt2_t2) * vd * vd;
        e1 = `AT(r1_ct0, r1_ct0_t1, r1_ct0_t2) + `AT(r1_ct1, r1_ct1_t1, r1_ct1_t2) * vd;
        e5 = `AT(r5_ct0, r5_ct0_t1, r5_ct0_t2) + `AT(r5_ct1, r5_ct1_t1, r5_ct1_t2) * vd;
        e10 = `AT(r10_ct0, r10_ct0_t1, r10_ct0_t2) + `AT(r10_ct1, r10_ct1_t1, r10_ct1_t2) * vd;
        e20 = `AT(r20_ct0, r20_ct0_t1, r20_ct0_t2) + `AT(r20_ct1, r20_ct1_t1, r20_ct1_t2) * vd;

        // input resistor, drawn from the pins
        vin = V(inp, inn) / 2;
        vic = (V(inp) + V(inn)) / 2 - V(vcm);
        i_in = mrc(vin - V(xs1), g5 * (1 + (`AT(r5_kcm0, r5_kcm0_t1, r5_kcm0_t2) + `AT(r5_kcm1, r5_kcm1_t1, r5_kcm1_t2) * vd
            + `AT(r5_kcm2, r5_kcm2_t1, r5_kcm2_t2) * vd * vd) * vic), k5, m5);
        I(inp) <+ i_in;
        I(inn) <+ -i_in;
        I(xs1) <+ -i_in + ddt(f5 * vin);

        // Each resistor's channel lies under its gate, so the current that reaches the summing node lags.
        // To first order it is G u less cf times the rate of the far side's voltage (cf = a sixth of the gate's).

        // damping and coupling resistors, a crossed pair taking the inverted x state as it is
        I(xs1) <+ -mrc(V(xo1) - V(xs1), g10, k10, m10) - mrc(V(xo2) - V(xs1), g10, k10, m10) + ddt(f10 * (V(xo1) + V(xo2)));
        I(xs2) <+ -mrc(-V(xo1) - V(xs2), g20, k20, m20) - mrc(V(xo3) - V(xs2), g20, k20, m20) + ddt(f20 * (V(xo3) - V(xo1)));
        I(xs3) <+ -mrc(-V(xo2) - V(xs3), g10, k10, m10) - mrc(V(xo3) - V(xs3), g10, k10, m10) + ddt(f10 * (V(xo3) - V(xo2)));

        // The outputs deliver those currents, through the OTAs' output impedance. A crossed pair draws from the
        // other side, which in half-circuit form is the current with its sign turned.
        I(xo1) <+ mrc(V(xo1) - V(xs1), g10, k10, m10) - mrc(-V(xo1) - V(xs2), g20, k20, m20);
        I(xo2) <+ mrc(V(xo2) - V(xs1), g10, k10, m10) - mrc(-V(xo2) - V(xs3), g10, k10, m10);
        I(xo3) <+ mrc(V(xo3) - V(xs2), g20, k20, m20) + mrc(V(xo3) - V(xs3), g10, k10, m10);

        // each resonator's own loop, x into the second integrator and y back into the first
        I(ys1) <+ -mrc(-V(xo1) - V(ys1), g1, k1, m1) - ddt(f1 * V(xo1));
        I(xs1) <+ -mrc(V(yo1) - V(xs1), g1, k1, m1) + ddt(f1 * V(yo1));
        I(ys2) <+ -mrc(-V(xo2) - V(ys2), g1, k1, m1) - ddt(f1 * V(xo2));
        I(xs2) <+ -mrc(V(yo2) - V(xs2), g1, k1, m1) + ddt(f1 * V(yo2));
        I(ys3) <+ -mrc(-V(xo3) - V(ys3), g1, k1, m1) - ddt(f1 * V(xo3));
        I(xs3) <+ -mrc(V(yo3) - V(xs3), g1, k1, m1) + ddt(f1 * V(yo3));
        I(xo1) <+ -mrc(-V(xo1) - V(ys1), g1, k1, m1);
        I(yo1) <+ mrc(V(yo1) - V(xs1), g1, k1, m1);
        I(xo2) <+ -mrc(-V(xo2) - V(ys2), g1, k1, m1);
        I(yo2) <+ mrc(V(yo2) - V(xs2), g1, k1, m1);
        I(xo3) <+ -mrc(-V(xo3) - V(ys3), g1, k1, m1);
        I(yo3) <+ mrc(V(yo3) - V(xs3), g1, k1, m1);

        // Each terminal of a MOS resistor feeds both devices of its side, which lead to opposite sides of the
        // far pair, so it sees their sum to the common mode while only their difference G arrives. The extra
        // conductance and the gate and junction capacitance load the pins, the outputs and the summing nodes.
        I(inp) <+ t5 * vin + ddt(e5 * vin);
        I(inn) <+ -t5 * vin - ddt(e5 * vin);
        I(xo1) <+ (t10 + t20 + t1) * V(xo1) + ddt((e10 + e20 + e1) * V(xo1));
        I(xo2) <+ (2 * t10 + t1) * V(xo2) + ddt((2 * e10 + e1) * V(xo2));
        I(xo3) <+ (t20 + t10 + t1) * V(xo3) + ddt((e20 + e10 + e1) * V(xo3));
        I(xs1) <+ (t5 + 2 * t10 + t1) * V(xs1) + ddt((e5 + 2 * e10 + e1) * V(xs1));
        I(xs2) <+ (2 * t20 + t1) * V(xs2) + ddt((2 * e20 + e1) * V(xs2));
        I(xs3) <+ (2 * t10 + t1) * V(xs3) + ddt((2 * e10 + e1) * V(xs3));
        I(yo1) <+ t1 * V(yo1) + ddt(e1 * V(yo1));
        I(ys1) <+ t1 * V(ys1) + ddt(e1 * V(ys1));
        I(yo2) <+ t1 * V(yo2) + ddt(e1 * V(yo2));
        I(ys2) <+ t1 * V(ys2) + ddt(e1 * V(ys2));
        I(yo3) <+ t1 * V(yo3) + ddt(e1 * V(yo3));
        I(ys3) <+ t1 * V(ys3) + ddt(e1 * V(ys3));

        `INTEGRATOR(xs1, xz1, xo1, xp1, xq1, xu1, xk1)
        `INTEGRATOR(ys1, yz1, yo1, yp1, yq1, yu1, yk1)
        `INTEGRATOR(xs2, xz2, xo2, xp2, xq2, xu2, xk2)
        `INTEGRATOR(ys2, yz2, yo2, yp2, yq2, yu2, yk2)
        `INTEGRATOR(xs3, xz3, xo3, xp3, xq3, xu3, xk3)
        `INTEGRATOR(ys3, yz3, yo3, yp3, yq3, yu3, yk3)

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
    electrical xs, xz, xo, xp, xq, xu, xk, ys, yz, yo, yp, yq, yu, yk;

    parameter real g = 12u from (0:inf);         // loop MOS resistor's conductance at the code
    parameter real cf = 0;                       // and its feed capacitance
    parameter real gt = 0, ct = 0;               // and what each of its terminals sees beyond g
    parameter real rd = 800k from (0:inf);
    parameter real c = 48.8p from (0:inf);
    parameter real rz = 600;                     // lead resistance, the kit's rppd
    parameter real cn = 1p from [0:inf);
    parameter real cz = 0 from [0:inf);
    parameter real co = 0 from [0:inf);
    parameter real a0 = 1e4 from (0:inf);
    parameter real ota_fp1 = 1.2k from (0:inf);
    parameter real ota_tz = 0 from [0:inf);
    parameter real ota_tp = 0 from [0:inf);
    parameter real ota_rout = 1 from (0:inf);
    parameter real ota_rdc = 1 from (0:inf);
    parameter real ota_cout = 0 from [0:inf);
    parameter real ota_vlim = 0.6 from (0:inf);
    parameter real ota_sharp = 4 from (0:inf);

    real vin, c_at, rz_at, cn_at, cz_at, co_at, a0_at, fp1_at, tz_at, tp_at, rout_at, rdc_at, cout_at, vlim_at, sharp_at;

    analog function real clip;
        input v, vlim, sharp;
        real v, vlim, sharp;
        clip = v / pow(1 + pow(abs(v / vlim), sharp), 1 / sharp);
    endfunction

    analog begin
        c_at = c;
        rz_at = rz;
        cn_at = cn;
        cz_at = cz;
        co_at = co;
        a0_at = a0;
        fp1_at = ota_fp1;
        tz_at = ota_tz;
        tp_at = ota_tp;
        rout_at = ota_rout;
        rdc_at = ota_rdc;
        cout_at = ota_cout;
        vlim_at = ota_vlim;
        sharp_at = ota_sharp;

        vin = V(inp, inn) / 2;
        I(inp) <+ (vin - V(xs)) / rd;
        I(inn) <+ -(vin - V(xs)) / rd;
        I(xs) <+ -(vin - V(xs)) / rd - (V(xo) - V(xs)) / rd - g * (V(yo) - V(xs)) + ddt(cf * V(yo));
        I(ys) <+ -g * (-V(xo) - V(ys)) - ddt(cf * V(xo));
        I(xo) <+ (V(xo) - V(xs)) / rd - g * (-V(xo) - V(ys));
        I(yo) <+ g * (V(yo) - V(xs));
        I(xs) <+ gt * V(xs) + ddt(ct * V(xs));
        I(ys) <+ gt * V(ys) + ddt(ct * V(ys));
        I(xo) <+ gt * V(xo) + ddt(ct * V(xo));
        I(yo) <+ gt * V(yo) + ddt(ct * V(yo));

        `INTEGRATOR(xs, xz, xo, xp, xq, xu, xk)
        `INTEGRATOR(ys, yz, yo, yp, yq, yu, yk)

        V(outp) <+ -V(xo);
        V(outn) <+ V(xo);
    end
endmodule
