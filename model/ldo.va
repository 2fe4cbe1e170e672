// ldo.va: behavioural model of the ductrim-ldo regulator in regulation (RUN, trim code held), continuous time.
// Hand-written Verilog-A for OpenVAF (openvaf model/ldo.va -o build/model/ldo.osdi); only ddt, no event operators.
//
// The loop as the transistors close it (s = Laplace variable, dVIN = VIN - vin0, dVOUT = VOUT - vout0):
//
//   (1) amplifier input error, referred to inp:
//         e = (beta*VOUT + s*tc*dVIN)/(1 + s/wf) - VREF - Vos(code)
//         Vos(code) = Vos32 - sum_k (b_k(code) - b_k(32))*W_k
//       beta: the divider's ratio fb/VOUT; wf: the pole of fb and inp (the divider's resistance into the
//       amplifier's input); tc: VIN's capacitive coupling into inp (the selector's gate at VIN levels) times that
//       resistance; Vos32: the amplifier's input offset at the reset code 32; b_k: bit k of the held trim code;
//       W_k: that bit's weight at the input (a larger code lowers the offset).
//   (2) amplifier output (out): its gain A with the lag network, then the two poles above the loop's crossover, and
//       how out follows VIN with inp held, Hv(s):
//         out = Vdio + A*e*(1 + s/wz)/((1 + s/wp)(1 + s/wo)(1 + s/wh)) + Hv(s)*dVIN
//         Hv(s) = (vb0 + vb1*x + vb2*x^2 + vb3*x^3) / (1 + va1*x + va2*x^2 + va3*x^3),   x = s/wn
//       Vdio: the mirror's diode-side node, where out sits at balance; wp, wz: the lag network's pole and zero
//       (R_L || R_z, C_z); wo, wh: the out node's pole and the next one; vb0: out's DC share of a VIN step with out
//       at the load iac (the mirror's rise with VIN less the gain times the input-referred shift).
//   (3) output stage (follower at a fixed current, so pass gate = out + constant): the pass carries
//         Ipass = Is * ln^2(1 + exp((Vt0 - d)/nut2)),   d = (out - Hin(s)*dVIN)/(1 + s/wg) - kout*dVOUT
//         Hin(s) = (ib0 + ib1*x + ib2*x^2) / (1 + ia1*x + ia2*x^2)
//       i.e. at DC out = Vt0 - nut2*ln(exp(sqrt(Ipass/Is)) - 1) + ib0*dVIN + kout*dVOUT (an EKV interpolation from
//       weak to strong inversion); wg: the pass gate's pole; Hin, kout: how much more drive the stage needs per volt
//       of VIN and of VOUT at a fixed current (the pass's own VOUT dependence acts at once, past the gate's pole).
//       The bleed sink and the divider take Ib from VOUT.
//   (4) VOUT: Ipass = I + Ib, with I the load. With gm = dIpass/dd, Ro = 1/(gm*|kout|) and
//       T(s) = beta*A*gm*Ro*L(s),  L(s) = (1 + s/wz)/((1 + s/wf)(1 + s/wp)(1 + s/wo)(1 + s/wh)(1 + s/wg)):
//         Zout(s) = Ro / (1 + T(s))                          (at the pins, before the output capacitor)
//         dVOUT/dVIN = gm*Ro*(Hin(s) - Hv(s) - A*L(s)*(1 + s/wg)*s*tc) / ((1 + s/wg)(1 + T(s)))
//       at DC beta*VOUT = VREF + Vos(code) + (out(I) - Vdio - vb0*dVIN)/A.
//   Hv and Hin are built in controllable canonical form: p1 = dVIN/D(x), p2 = x*p1, ..., the output N(x)*p1.
//
// out is held between vss and VIN (a soft clamp, 5 mV wide) so that Newton's first steps stay bounded.

`include "disciplines.vams"
`include "constants.vams"

module ldo_model(vin, vref, vout, vss);
    inout vin, vref, vout, vss;
    electrical vin, vref, vout, vss;
    electrical f1;      // inp, less VREF's path (V)
    electrical n1;      // A*e through the lag network (V)
    electrical n2;      // after the out node's pole (V)
    electrical n3;      // after the next pole: out - Vdio - Hv dVIN (V)
    electrical p1, p2, p3;  // Hv's states (V)
    electrical q1, q2;  // Hin's states (V)
    electrical g;       // the pass gate's drive after its pole (V)

    // (1) input error
    parameter real beta = 0.5 from (0:1);          // divider ratio fb/VOUT
    parameter real ff = 1e7 from (0:inf);          // pole of fb and inp (Hz)
    parameter real tc = 0.0;                       // VIN's coupling into inp, as s*tc (s)
    parameter real vos = 0.0;                      // amplifier input offset at code 32 (V)
    parameter real trim = 32 from [0:63];          // the held trim code (a whole number)
    parameter real w0 = 0.5e-3;                    // the bits' weights at the input (V)
    parameter real w1 = 1e-3;
    parameter real w2 = 2e-3;
    parameter real w3 = 4e-3;
    parameter real w4 = 8e-3;
    parameter real w5 = 16e-3;
    // (2) amplifier
    parameter real a0 = 100.0 from (0:inf);        // gain d(out - dio)/d(inp) at DC
    parameter real vdio = 1.7;                     // mirror diode-side node at balance (V)
    parameter real fp = 9e3 from (0:inf);          // lag network's pole (Hz)
    parameter real fz = 26e3 from (0:inf);         // lag network's zero (Hz)
    parameter real fo = 1e6 from (0:inf);          // out node's pole (Hz)
    parameter real fh = 3e7 from (0:inf);          // the next pole (Hz)
    parameter real fn = 3e6 from (0:inf);          // Hv's and Hin's frequency scale wn/(2 pi) (Hz)
    parameter real vb0 = 1.0;                      // Hv's numerator, from its DC value up
    parameter real vb1 = 0.0;
    parameter real vb2 = 0.0;
    parameter real vb3 = 0.0;
    parameter real va1 = 1.0;                      // Hv's denominator
    parameter real va2 = 1.0;
    parameter real va3 = 1.0;
    // (3) output stage
    parameter real vt0 = 1.9;                      // drive where the EKV term is 1 (V)
    parameter real nut2 = 0.08 from (0:inf);       // 2 n UT of the pass seen at out (V)
    parameter real is = 1e-3 from (0:inf);         // specific current (A)
    parameter real ib = 1e-5 from [0:inf);         // bleed sink and divider (A)
    parameter real fg = 2e6 from (0:inf);          // the pass gate's pole (Hz)
    parameter real ib0 = 1.0;                      // Hin's numerator, from its DC value up
    parameter real ib1 = 0.0;
    parameter real ib2 = 0.0;
    parameter real ia1 = 1.0;                      // Hin's denominator
    parameter real ia2 = 1.0;
    parameter real kout = -0.01;                   // drive needed per volt of VOUT at a fixed current
    parameter real vin0 = 3.3;                     // VIN at which the parameters were taken (V)
    parameter real vout0 = 1.2;                    // VOUT at which the stage was taken (V)

    real dvin, e, raw, out, u, q, wp, wz, wo, wh, wn, top, hv, hin, vosc, b0, b1, b2, b3, b4, b5;
    integer c;

    analog begin
        wp = 2.0 * `M_PI * fp;
        wz = 2.0 * `M_PI * fz;
        wo = 2.0 * `M_PI * fo;
        wh = 2.0 * `M_PI * fh;
        dvin = V(vin, vss) - vin0;

        // (1)
        I(f1, vss) <+ V(f1, vss) + ddt(V(f1, vss)) / (2.0 * `M_PI * ff) - beta * V(vout, vss) - tc * ddt(dvin);
        // the code's bits as reals first: weighed inside one integer expression they gave 0 in OpenVAF
        c = floor(trim + 0.5);
        b0 = c % 2;
        b1 = (c / 2) % 2;
        b2 = (c / 4) % 2;
        b3 = (c / 8) % 2;
        b4 = (c / 16) % 2;
        b5 = (c / 32) % 2;
        vosc = vos - (b0 * w0 + b1 * w1 + b2 * w2 + b3 * w3 + b4 * w4 + (b5 - 1.0) * w5);
        e = V(f1, vss) - V(vref, vss) - vosc;
        // (2): n1 (1 + s/wp) = A e (1 + s/wz); n2 (1 + s/wo) = n1; n3 (1 + s/wh) = n2
        I(n1, vss) <+ V(n1, vss) + ddt(V(n1, vss)) / wp - a0 * (e + ddt(e) / wz);
        I(n2, vss) <+ V(n2, vss) + ddt(V(n2, vss)) / wo - V(n1, vss);
        I(n3, vss) <+ V(n3, vss) + ddt(V(n3, vss)) / wh - V(n2, vss);
        // Hv(s) dVIN: p1' = p2, p2' = p3, va3*p3' = dVIN - p1 - va1*p2 - va2*p3 (' = d/d(wn t))
        wn = 2.0 * `M_PI * fn;
        I(p1, vss) <+ ddt(V(p1, vss)) / wn - V(p2, vss);
        I(p2, vss) <+ ddt(V(p2, vss)) / wn - V(p3, vss);
        top = (dvin - V(p1, vss) - va1 * V(p2, vss) - va2 * V(p3, vss)) / va3;
        I(p3, vss) <+ ddt(V(p3, vss)) / wn - top;
        hv = vb0 * V(p1, vss) + vb1 * V(p2, vss) + vb2 * V(p3, vss) + vb3 * top;
        // out clamped softly to vss..VIN
        raw = vdio + V(n3, vss) + hv;
        u = raw / 0.005;
        out = (u > 0 ? raw + 0.005 * ln(1.0 + exp(-u)) : 0.005 * ln(1.0 + exp(u)));
        u = (out - V(vin, vss)) / 0.005;
        out = out - (u > 0 ? out - V(vin, vss) + 0.005 * ln(1.0 + exp(-u)) : 0.005 * ln(1.0 + exp(u)));

        // (3): Hin(s) dVIN: q1' = q2, ia2*q2' = dVIN - q1 - ia1*q2
        I(q1, vss) <+ ddt(V(q1, vss)) / wn - V(q2, vss);
        top = (dvin - V(q1, vss) - ia1 * V(q2, vss)) / ia2;
        I(q2, vss) <+ ddt(V(q2, vss)) / wn - top;
        hin = ib0 * V(q1, vss) + ib1 * V(q2, vss) + ib2 * top;
        // the gate's pole: g (1 + s/wg) = out - Hin dVIN
        I(g, vss) <+ V(g, vss) + ddt(V(g, vss)) / (2.0 * `M_PI * fg) - (out - hin);
        // q = ln(1 + exp((Vt0 - d)/nut2)), written to stay finite for either sign
        u = (vt0 - (V(g, vss) - kout * (V(vout, vss) - vout0))) / nut2;
        q = (u > 0 ? u + ln(1.0 + exp(-u)) : ln(1.0 + exp(u)));
        I(vin, vout) <+ is * q * q;
        I(vout, vss) <+ ib;
    end
endmodule
