// =============================================================================
// neeca_int.va                  NEECA integrator, mirror and tuning model
// =============================================================================
// Continuous-time Verilog-A for OpenVAF. The nodes carry signal only: every block
// rests at 0 V, and DC levels, the CMFB and the supplies are not modelled. Every
// parameter is fitted from transistor runs of the blocks at one corner (benches/
// model.py writes the .model cards); the defaults here are rounded tt values.
//
// g is the stack transconductance, set by vc. The block runs give (vc, g) at
// eight knot codes, and ln g is taken linear in vc between knots:
//     ln g(vc) = LGk + (LGk+1 - LGk) (vc - Vk) / (Vk+1 - Vk),   Vk <= vc <= Vk+1
// (the end segments carry on beyond V1 and V8). Each other quantity q follows
// u = g / 1 mS, held at UMIN or above:
//     q(u) = Q0 + Q1 u + Q2 u^2 + QI / u
// and a conductance is such a ratio times g.

`include "disciplines.vams"
`include "constants.vams"

`define GU   1.0e-3
`define GMIN 1.0e-12                                     // floor on every node

// ---- fitted laws ------------------------------------------------------------
`define Q(q0, q1, q2, qi, u) ((q0) + (q1) * (u) + (q2) * (u) * (u) + (qi) / (u))
`define SEG(x, xa, ya, xb, yb) ((ya) + ((yb) - (ya)) * ((x) - (xa)) / ((xb) - (xa)))
`define PWL(x, X1, Y1, X2, Y2, X3, Y3, X4, Y4, X5, Y5, X6, Y6, X7, Y7, X8, Y8) \
    ((x) > (X7) ? `SEG(x, X7, Y7, X8, Y8) : \
     (x) > (X6) ? `SEG(x, X6, Y6, X7, Y7) : \
     (x) > (X5) ? `SEG(x, X5, Y5, X6, Y6) : \
     (x) > (X4) ? `SEG(x, X4, Y4, X5, Y5) : \
     (x) > (X3) ? `SEG(x, X3, Y3, X4, Y4) : \
     (x) > (X2) ? `SEG(x, X2, Y2, X3, Y3) : `SEG(x, X1, Y1, X2, Y2))
`define LNG(v) `PWL(v, V1, LG1, V2, LG2, V3, LG3, V4, LG4, V5, LG5, V6, LG6, V7, LG7, V8, LG8)

// ---- g(vc) knots, shared by the blocks --------------------------------------
`define GKNOTS \
    parameter real V1  = 0.468, V2  = 0.508, V3  = 0.556, V4  = 0.611; \
    parameter real V5  = 0.665, V6  = 0.707, V7  = 0.745, V8  = 0.783; \
    parameter real LG1 = -10.40, LG2 = -9.748, LG3 = -9.078, LG4 = -8.396; \
    parameter real LG5 = -7.842, LG6 = -7.489, LG7 = -7.232, LG8 = -7.032; \
    parameter real UMIN = 0.015  from (0:inf);

// =============================================================================
// neeca_int: one integrator (poles 1 and 3: end; pole 2: middle)
// =============================================================================
// Input node X (per side to ground, and floating between the sides):
//     i(xp) = g_cm v_xp + C_X dv_xp/dt + i_f,   i(xn) = g_cm v_xn + C_X dv_xn/dt - i_f
//     i_f   = g_f v_d + G3 v_d^3 + C dv_d/dt,    v_d = v_xp - v_xn
//     g_f   = (g_in - g_cm) / 2  (g_in: DM input conductance per side)
// Outputs (each sinks its current from its node), X seen through the lag tau:
//     i(o1p) = K1 g (y_p + A3 y_p^3) + g_o v_o1p + C_o dv_o1p/dt
//     y_p    = v_xp / (1 + s tau),  tau = C_e / g  (the stack's excess phase)
module neeca_int(xp, xn, o1p, o1n, o2p, o2n, vc);
    inout  xp, xn, o1p, o1n, o2p, o2n;
    input  vc;
    electrical xp, xn, o1p, o1n, o2p, o2n, vc;
    electrical yp, yn;                                  // X through the lag

    `GKNOTS
    // ---- input node ----
    parameter real RIN0 = 1.03,     RIN1 = 0.0, RIN2 = 0.0, RINI = 0.0;   // g_in / g
    parameter real RCM0 = 2.02,     RCM1 = 0.0, RCM2 = 0.0, RCMI = 0.0;   // g_cm / g
    parameter real C0   = 10.7e-12, C1   = 0.0, C2   = 0.0, CI   = 0.0;   // C, F
    parameter real CX0  = 2.2e-12,  CX1  = 0.5e-12, CX2 = 0.0, CXI = 0.0; // C_X, F
    parameter real GT0  = 0.0,      GT1  = 0.0, GT2  = 0.0, GTI  = 0.0;   // G3, S / V^3
    // ---- outputs ----
    parameter real K10  = 1.0,      K11  = 0.0, K12  = 0.0, K1I  = 0.0;   // O1 gain / g
    parameter real K20  = 1.0,      K21  = 0.0, K22  = 0.0, K2I  = 0.0;   // O2 gain / g, 0: off
    parameter real CE0  = 0.1e-12,  CE1  = 0.0, CE2  = 0.0, CEI  = 0.0;   // C_e = tau g, F
    parameter real RO0  = 0.016,    RO1  = 0.0, RO2  = 0.0, ROI  = 0.0;   // g_o / g
    parameter real CO0  = 0.25e-12, CO1  = 0.0, CO2  = 0.0, COI  = 0.0;   // C_o, F
    parameter real AT0  = 0.0,      AT1  = 0.0, AT2  = 0.0, ATI  = 0.0;   // A3, 1 / V^2

    real g, u, gin, gcm, gf, c, cx, g3, k1, k2, tau, go, co, a3;

    analog begin
        // ---- bias point ----
        g   = exp(`LNG(V(vc)));
        u   = max(g / `GU, UMIN);
        gin = g * `Q(RIN0, RIN1, RIN2, RINI, u);
        gcm = g * `Q(RCM0, RCM1, RCM2, RCMI, u);
        gf  = (gin - gcm) / 2;
        c   = `Q(C0, C1, C2, CI, u);
        cx  = `Q(CX0, CX1, CX2, CXI, u);
        g3  = `Q(GT0, GT1, GT2, GTI, u);
        k1  = `Q(K10, K11, K12, K1I, u);
        k2  = `Q(K20, K21, K22, K2I, u);
        tau = max(`Q(CE0, CE1, CE2, CEI, u), 0.0) / g;
        go  = g * `Q(RO0, RO1, RO2, ROI, u);
        co  = `Q(CO0, CO1, CO2, COI, u);
        a3  = `Q(AT0, AT1, AT2, ATI, u);

        // ---- input node X ----
        I(xp)     <+ (gcm + `GMIN) * V(xp) + cx * ddt(V(xp));
        I(xn)     <+ (gcm + `GMIN) * V(xn) + cx * ddt(V(xn));
        I(xp, xn) <+ gf * V(xp, xn) + g3 * pow(V(xp, xn), 3) + c * ddt(V(xp, xn));

        // ---- excess phase: y = v_x / (1 + s tau), unit conductance ----
        I(yp) <+ V(yp) - V(xp) + tau * ddt(V(yp));
        I(yn) <+ V(yn) - V(xn) + tau * ddt(V(yn));

        // ---- outputs ----
        I(o1p) <+ k1 * g * (V(yp) + a3 * pow(V(yp), 3)) + (go + `GMIN) * V(o1p) + co * ddt(V(o1p));
        I(o1n) <+ k1 * g * (V(yn) + a3 * pow(V(yn), 3)) + (go + `GMIN) * V(o1n) + co * ddt(V(o1n));
        I(o2p) <+ k2 * g * (V(yp) + a3 * pow(V(yp), 3)) + (go + `GMIN) * V(o2p) + co * ddt(V(o2p));
        I(o2n) <+ k2 * g * (V(yn) + a3 * pow(V(yn), 3)) + (go + `GMIN) * V(o2n) + co * ddt(V(o2n));
    end
endmodule

// =============================================================================
// neeca_mir: output mirror (differential input X_m, two outputs)
// =============================================================================
// Input, per side to ground: i(xp) = g_m v_xp + C_m dv_xp/dt (the pole of X_m).
// Outputs, differential only (the fold cancels common mode), after the lag tau_m:
//     i(op) = -i(on) = G_m (y_d + B3 y_d^3) / 2 + g_om v_op + C_om dv_op/dt
//     y_d   = (v_xp - v_xn) / (1 + s tau_m),  tau_m = C_em / g
module neeca_mir(xp, xn, op, on, vc);
    inout  xp, xn, op, on;
    input  vc;
    electrical xp, xn, op, on, vc;
    electrical yd;                                      // v_d through the lag

    `GKNOTS
    parameter real RM0  = 1.0,      RM1  = 0.0, RM2  = 0.0, RMI  = 0.0;   // g_m / g
    parameter real CM0  = 0.98e-12, CM1  = 0.0, CM2  = 0.0, CMI  = 0.0;   // C_m, F
    parameter real KM0  = 2.5,      KM1  = 0.0, KM2  = 0.0, KMI  = 0.0;   // G_m / g
    parameter real CEM0 = 0.65e-12, CEM1 = 0.0, CEM2 = 0.0, CEMI = 0.0;   // C_em = tau_m g, F
    parameter real ROM0 = 1.4e-3,   ROM1 = 0.0, ROM2 = 0.0, ROMI = 0.0;   // g_om / g
    parameter real COM0 = 0.4e-12,  COM1 = 0.0, COM2 = 0.0, COMI = 0.0;   // C_om, F
    parameter real BT0  = 0.0,      BT1  = 0.0, BT2  = 0.0, BTI  = 0.0;   // B3, 1 / V^2

    real g, u, gm, cm, km, tau, gom, com, b3;

    analog begin
        g   = exp(`LNG(V(vc)));
        u   = max(g / `GU, UMIN);
        gm  = g * `Q(RM0, RM1, RM2, RMI, u);
        cm  = `Q(CM0, CM1, CM2, CMI, u);
        km  = `Q(KM0, KM1, KM2, KMI, u);
        tau = max(`Q(CEM0, CEM1, CEM2, CEMI, u), 0.0) / g;
        gom = g * `Q(ROM0, ROM1, ROM2, ROMI, u);
        com = `Q(COM0, COM1, COM2, COMI, u);
        b3  = `Q(BT0, BT1, BT2, BTI, u);

        // ---- input node X_m ----
        I(xp) <+ (gm + `GMIN) * V(xp) + cm * ddt(V(xp));
        I(xn) <+ (gm + `GMIN) * V(xn) + cm * ddt(V(xn));

        // ---- lag and outputs ----
        I(yd) <+ V(yd) - V(xp, xn) + tau * ddt(V(yd));
        I(op) <+  km * g * (V(yd) + b3 * pow(V(yd), 3)) / 2 + (gom + `GMIN) * V(op) + com * ddt(V(op));
        I(on) <+ -km * g * (V(yd) + b3 * pow(V(yd), 3)) / 2 + (gom + `GMIN) * V(on) + com * ddt(V(on));
    end
endmodule

// =============================================================================
// neeca_tune_m: DAC and tuning generator, code to vc
// =============================================================================
// The loop servoes the replica's g to a target set by the code (g = code / (9 R)
// by design). The block runs give vc at the eight knot codes Nk, and vc is taken
// linear in ln(code) between them, so g goes near as a power of the code there:
//     vc = Vk + (Vk+1 - Vk) ln(code / Nk) / ln(Nk+1 / Nk),   Nk <= code <= Nk+1
// Code 0 is power-down: vc = 0, where g is far below a nS.
module neeca_tune_m(vc);
    output vc;
    electrical vc;

    parameter real V1 = 0.468, V2 = 0.508, V3 = 0.556, V4 = 0.611;
    parameter real V5 = 0.665, V6 = 0.707, V7 = 0.745, V8 = 0.783;
    parameter real N1 = 8,   N2 = 16,  N3 = 32,  N4 = 64;
    parameter real N5 = 112, N6 = 160, N7 = 208, N8 = 255;
    (* type="instance" *) parameter real CODE = 153 from [0:255];

    real x;

    analog begin
        if (CODE >= 1) begin
            x = ln(CODE);
            V(vc) <+ `PWL(x, ln(N1), V1, ln(N2), V2, ln(N3), V3, ln(N4), V4,
                          ln(N5), V5, ln(N6), V6, ln(N7), V7, ln(N8), V8);
        end else begin
            V(vc) <+ 0.0;
        end
    end
endmodule
