// ldo.va: behavioural model of the ductrim-ldo regulator in regulation (RUN, trim code held), continuous time.
// Hand-written Verilog-A for OpenVAF (openvaf model/ldo.va -o build/model/ldo.osdi); only ddt, no event operators.
//
// The loop as the transistors close it (s = Laplace variable, dVIN = VIN - vin0, dVOUT = VOUT - vout0):
//
//   (1) amplifier input error, referred to inp:
//         e = (beta*VOUT + s*tc*dVIN)/(1 + s/wf) - VREF - Vos
//       beta: the divider's ratio fb/VOUT; wf: the pole of fb and inp (the divider's resistance into the
//       amplifier's input); tc: VIN's capacitive coupling into inp (the selector's gate at VIN levels) times that
//       resistance; Vos: the amplifier's input offset at the held code.
//   (2) amplifier output (out): its gain A with the lag network, then the two poles above the loop's crossover, and
//       how out follows VIN with inp held, Hv(s):
//         out = Vdio + A*e*(1 + s/wz)/((1 + s/wp)(1 + s/wo)(1 + s/wh)) + Hv(s)*dVIN
//         Hv(s) = kv * (1 + s/wv1z)(1 + s/wv2z)(1 + s/wv3z) / ((1 + s/wv1p)(1 + s/wv2p)(1 + s/wv3p))
//       Vdio: the mirror's diode-side node, where out sits at balance; wp, wz: the lag network's pole and zero
//       (R_L || R_z, C_z); wo, wh: the out node's pole and the next one; kv: out's DC share of a VIN step with out
//       at the load iac (the mirror's rise with VIN less the gain times the input-referred shift).
//   (3) output stage (follower at a fixed current, so pass gate = out + constant): the pass carries
//         Ipass = Is * ln^2(1 + exp((Vt0 - d)/nut2)),   d = (out - Hin(s)*dVIN)/(1 + s/wg) - kout*dVOUT
//         Hin(s) = kin * (1 + s/win1z)(1 + s/win2z) / ((1 + s/win1p)(1 + s/win2p))
//       i.e. at DC out = Vt0 - nut2*ln(exp(sqrt(Ipass/Is)) - 1) + kin*dVIN + kout*dVOUT (an EKV interpolation from
//       weak to strong inversion); wg: the pass gate's pole; Hin, kout: how much more drive the stage needs per volt
//       of VIN and of VOUT at a fixed current (the pass's own VOUT dependence acts at once, past the gate's pole).
//       The bleed sink and the divider take Ib from VOUT.
//   (4) VOUT: Ipass = I + Ib, with I the load. With gm = dIpass/dd, Ro = 1/(gm*|kout|) and
//       T(s) = beta*A*gm*Ro*L(s),  L(s) = (1 + s/wz)/((1 + s/wf)(1 + s/wp)(1 + s/wo)(1 + s/wh)(1 + s/wg)):
//         Zout(s) = Ro / (1 + T(s))                          (at the pins, before the output capacitor)
//         dVOUT/dVIN = gm*Ro*(Hin(s) - Hv(s) - A*L(s)*(1 + s/wg)*s*tc) / ((1 + s/wg)(1 + T(s)))
//       at DC beta*VOUT = VREF + Vos + (out(I) - Vdio - kv*dVIN)/A.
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
    electrical v1, v2, v3;  // Hv(s) dVIN, one pole-zero pair each (V)
    electrical h1, h2;  // Hin(s) dVIN (V)
    electrical g;       // the pass gate's drive after its pole (V)

    // (1) input error
    parameter real beta = 0.5 from (0:1);          // divider ratio fb/VOUT
    parameter real ff = 1e7 from (0:inf);          // pole of fb and inp (Hz)
    parameter real tc = 0.0;                       // VIN's coupling into inp, as s*tc (s)
    parameter real vos = 0.0;                      // amplifier input offset at the held code (V)
    // (2) amplifier
    parameter real a0 = 100.0 from (0:inf);        // gain d(out - dio)/d(inp) at DC
    parameter real vdio = 1.7;                     // mirror diode-side node at balance (V)
    parameter real fp = 9e3 from (0:inf);          // lag network's pole (Hz)
    parameter real fz = 26e3 from (0:inf);         // lag network's zero (Hz)
    parameter real fo = 1e6 from (0:inf);          // out node's pole (Hz)
    parameter real fh = 3e7 from (0:inf);          // the next pole (Hz)
    parameter real kv = 1.0;                       // Hv at DC
    parameter real fv1p = 1e4 from (0:inf);        // Hv's pole-zero pairs (Hz)
    parameter real fv1z = 1e4 from (0:inf);
    parameter real fv2p = 1e6 from (0:inf);
    parameter real fv2z = 1e6 from (0:inf);
    parameter real fv3p = 1e7 from (0:inf);
    parameter real fv3z = 1e7 from (0:inf);
    // (3) output stage
    parameter real vt0 = 1.9;                      // drive where the EKV term is 1 (V)
    parameter real nut2 = 0.08 from (0:inf);       // 2 n UT of the pass seen at out (V)
    parameter real is = 1e-3 from (0:inf);         // specific current (A)
    parameter real ib = 1e-5 from [0:inf);         // bleed sink and divider (A)
    parameter real fg = 2e6 from (0:inf);          // the pass gate's pole (Hz)
    parameter real kin = 1.0;                      // drive needed per volt of VIN at a fixed current, DC
    parameter real fin1p = 1e6 from (0:inf);       // Hin's pole-zero pairs (Hz)
    parameter real fin1z = 1e6 from (0:inf);
    parameter real fin2p = 1e8 from (0:inf);
    parameter real fin2z = 1e8 from (0:inf);
    parameter real kout = -0.01;                   // drive needed per volt of VOUT at a fixed current
    parameter real vin0 = 3.3;                     // VIN at which the parameters were taken (V)
    parameter real vout0 = 1.2;                    // VOUT at which the stage was taken (V)

    real dvin, e, raw, out, u, q, wp, wz, wo, wh;

    analog begin
        wp = 2.0 * `M_PI * fp;
        wz = 2.0 * `M_PI * fz;
        wo = 2.0 * `M_PI * fo;
        wh = 2.0 * `M_PI * fh;
        dvin = V(vin, vss) - vin0;

        // (1)
        I(f1, vss) <+ V(f1, vss) + ddt(V(f1, vss)) / (2.0 * `M_PI * ff) - beta * V(vout, vss) - tc * ddt(dvin);
        e = V(f1, vss) - V(vref, vss) - vos;
        // (2): n1 (1 + s/wp) = A e (1 + s/wz); n2 (1 + s/wo) = n1; n3 (1 + s/wh) = n2
        I(n1, vss) <+ V(n1, vss) + ddt(V(n1, vss)) / wp - a0 * (e + ddt(e) / wz);
        I(n2, vss) <+ V(n2, vss) + ddt(V(n2, vss)) / wo - V(n1, vss);
        I(n3, vss) <+ V(n3, vss) + ddt(V(n3, vss)) / wh - V(n2, vss);
        // Hv(s) dVIN: v1 (1 + s/wv1p) = kv dVIN (1 + s/wv1z), then one pair a node
        I(v1, vss) <+ V(v1, vss) + ddt(V(v1, vss)) / (2.0 * `M_PI * fv1p)
                      - kv * (dvin + ddt(dvin) / (2.0 * `M_PI * fv1z));
        I(v2, vss) <+ V(v2, vss) + ddt(V(v2, vss)) / (2.0 * `M_PI * fv2p)
                      - (V(v1, vss) + ddt(V(v1, vss)) / (2.0 * `M_PI * fv2z));
        I(v3, vss) <+ V(v3, vss) + ddt(V(v3, vss)) / (2.0 * `M_PI * fv3p)
                      - (V(v2, vss) + ddt(V(v2, vss)) / (2.0 * `M_PI * fv3z));
        // out clamped softly to vss..VIN
        raw = vdio + V(n3, vss) + V(v3, vss);
        u = raw / 0.005;
        out = (u > 0 ? raw + 0.005 * ln(1.0 + exp(-u)) : 0.005 * ln(1.0 + exp(u)));
        u = (out - V(vin, vss)) / 0.005;
        out = out - (u > 0 ? out - V(vin, vss) + 0.005 * ln(1.0 + exp(-u)) : 0.005 * ln(1.0 + exp(u)));

        // (3): Hin(s) dVIN, h1 (1 + s/win1p) = kin dVIN (1 + s/win1z), h2 likewise from h1
        I(h1, vss) <+ V(h1, vss) + ddt(V(h1, vss)) / (2.0 * `M_PI * fin1p)
                      - kin * (dvin + ddt(dvin) / (2.0 * `M_PI * fin1z));
        I(h2, vss) <+ V(h2, vss) + ddt(V(h2, vss)) / (2.0 * `M_PI * fin2p)
                      - (V(h1, vss) + ddt(V(h1, vss)) / (2.0 * `M_PI * fin2z));
        // the gate's pole: g (1 + s/wg) = out - Hin dVIN
        I(g, vss) <+ V(g, vss) + ddt(V(g, vss)) / (2.0 * `M_PI * fg) - (out - V(h2, vss));
        // q = ln(1 + exp((Vt0 - d)/nut2)), written to stay finite for either sign
        u = (vt0 - (V(g, vss) - kout * (V(vout, vss) - vout0))) / nut2;
        q = (u > 0 ? u + ln(1.0 + exp(-u)) : ln(1.0 + exp(u)));
        I(vin, vout) <+ is * q * q;
        I(vout, vss) <+ ib;
    end
endmodule
