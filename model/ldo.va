// ldo.va: behavioural model of the ductrim-ldo regulator in regulation (RUN, trim code held), continuous time.
// Hand-written Verilog-A for OpenVAF (openvaf model/ldo.va -o build/model/ldo.osdi); only ddt, no event operators.
//
// The loop as the transistors close it (s = Laplace variable, dVIN = VIN - vin0, dVOUT = VOUT - vout0):
//
//   (1) amplifier input error, referred to inp:
//         e = beta*VOUT - VREF - Vos - kvos*dVIN
//       beta: the divider's ratio fb/VOUT; Vos: the amplifier's input offset at the held code; kvos = dVos/dVIN.
//   (2) amplifier output (out), its gain A and lag network, then the two poles above the loop's crossover:
//         out = [Vdio + kdio*dVIN + A*e*(1 + s/wz)/(1 + s/wp)] / ((1 + s/wo)*(1 + s/wh))
//       Vdio: the mirror's diode-side node, where out sits at balance; kdio = dVdio/dVIN; wp, wz: the lag network's
//       pole and zero (R_L || R_z, C_z); wo, wh: the out node's pole and the next one.
//   (3) output stage (follower at a fixed current, so pass gate = out + constant): the pass carries
//         Ipass = Is * ln^2(1 + exp((Vt0 - d)/nut2)),   d = out - kin*dVIN - kout*dVOUT
//       i.e. out = Vt0 - nut2*ln(exp(sqrt(Ipass/Is)) - 1) + kin*dVIN + kout*dVOUT  (an EKV interpolation from weak
//       to strong inversion); kin, kout: how much more drive the stage needs per volt of VIN and of VOUT at a
//       fixed current. The bleed sink and the divider take Ib from VOUT.
//   (4) VOUT: Ipass = I + Ib, with I the load. With gm = dIpass/d(out) and T(s) = beta*A*gm*Ro*L(s),
//       L(s) = (1 + s/wz)/((1 + s/wp)(1 + s/wo)(1 + s/wh)), Ro = 1/(gm*|kout|):
//         Zout(s) = Ro / (1 + T(s))                          (at the pins, before the output capacitor)
//         dVOUT/dVIN = gm*Ro*(kin - (kdio - A*kvos*(1 + s/wz)/(1 + s/wp))/((1 + s/wo)(1 + s/wh))) / (1 + T(s))
//       at DC beta*VOUT = VREF + Vos + kvos*dVIN + (out(I) - Vdio - kdio*dVIN)/A.
//
// out is held between vss and VIN (a soft clamp, 5 mV wide) so that Newton's first steps stay bounded.

`include "disciplines.vams"
`include "constants.vams"

module ldo_model(vin, vref, vout, vss);
    inout vin, vref, vout, vss;
    electrical vin, vref, vout, vss;
    electrical n1;      // A*e through the lag network (V)
    electrical n2;      // after the out node's pole (V)
    electrical n3;      // out, after the next pole (V)

    // (1) input error
    parameter real beta = 0.5 from (0:1);          // divider ratio fb/VOUT
    parameter real vos = 0.0;                      // amplifier input offset at the held code (V)
    parameter real kvos = 0.0;                     // dVos/dVIN
    // (2) amplifier
    parameter real a0 = 100.0 from (0:inf);        // gain d(out - dio)/d(inp) at DC
    parameter real vdio = 1.7;                     // mirror diode-side node at balance (V)
    parameter real kdio = 1.0;                     // dVdio/dVIN
    parameter real fp = 9e3 from (0:inf);          // lag network's pole (Hz)
    parameter real fz = 26e3 from (0:inf);         // lag network's zero (Hz)
    parameter real fo = 1e6 from (0:inf);          // out node's pole (Hz)
    parameter real fh = 3e7 from (0:inf);          // the next pole (Hz)
    // (3) output stage
    parameter real vt0 = 1.9;                      // drive where the EKV term is 1 (V)
    parameter real nut2 = 0.08 from (0:inf);       // 2 n UT of the pass seen at out (V)
    parameter real is = 1e-3 from (0:inf);         // specific current (A)
    parameter real ib = 1e-5 from [0:inf);         // bleed sink and divider (A)
    parameter real kin = 1.0;                      // drive needed per volt of VIN at a fixed current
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
        e = beta * V(vout, vss) - V(vref, vss) - vos - kvos * dvin;
        // (2): n1 (1 + s/wp) = A e (1 + s/wz); n2 (1 + s/wo) = Vdio + kdio dVIN + n1; n3 (1 + s/wh) = n2
        I(n1, vss) <+ V(n1, vss) + ddt(V(n1, vss)) / wp - a0 * (e + ddt(e) / wz);
        I(n2, vss) <+ V(n2, vss) + ddt(V(n2, vss)) / wo - (vdio + kdio * dvin + V(n1, vss));
        I(n3, vss) <+ V(n3, vss) + ddt(V(n3, vss)) / wh - V(n2, vss);
        // out = n3 clamped softly to vss..VIN
        raw = V(n3, vss);
        u = raw / 0.005;
        out = (u > 0 ? raw + 0.005 * ln(1.0 + exp(-u)) : 0.005 * ln(1.0 + exp(u)));
        u = (out - V(vin, vss)) / 0.005;
        out = out - (u > 0 ? out - V(vin, vss) + 0.005 * ln(1.0 + exp(-u)) : 0.005 * ln(1.0 + exp(u)));

        // (3): q = ln(1 + exp((Vt0 - d)/nut2)), written to stay finite for either sign
        u = (vt0 - (out - kin * dvin - kout * (V(vout, vss) - vout0))) / nut2;
        q = (u > 0 ? u + ln(1.0 + exp(-u)) : ln(1.0 + exp(u)));
        I(vin, vout) <+ is * q * q;
        I(vout, vss) <+ ib;
    end
endmodule
