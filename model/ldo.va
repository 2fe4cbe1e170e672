// ldo.va: behavioural model of the ductrim-ldo regulator in regulation (RUN, trim code held), continuous time.
// Hand-written Verilog-A for OpenVAF (openvaf model/ldo.va -o build/model/ldo.osdi); only ddt, no event operators.
// Terminals: vin (supply), vref (0.6 V reference, draws nothing), vout (regulated output), vss (ground).
//
// The equations (s = Laplace variable, I = the load current that leaves vout):
//
//   (1) the loop holds the feedback node at the reference plus the input error:
//         beta*VOUT = VREF + Vos + (Vdrv(I) - Vdio)/A
//       beta: the divider's ratio fb/VOUT (fitted from the divider's block run); Vos: the OTA's input offset at the held code;
//       A: the OTA's gain d(out - dio)/d(inp); Vdio: the mirror's diode-side node, where out sits at balance;
//       Vdrv(I): the OTA output voltage (out) that makes the output stage deliver I (next line).
//   (2) the output stage's drive law (follower at a fixed current, so pass gate = out + constant; the pass runs from
//       weak to strong inversion over 0..10 mA, an EKV interpolation):
//         I + Ib = Is * ln^2(1 + exp((Vt0 - Vdrv)/nut2))   i.e.   Vdrv(I) = Vt0 - nut2*ln(exp(sqrt((I + Ib)/Is)) - 1)
//       Ib: what the pass carries at no load (bleed sink + divider); Is, Vt0, nut2 (= 2 n UT): fitted.
//       The load regulation (resistive output impedance) is the slope: Rout(I) = -dVOUT/dI = -beta^-1 A^-1 dVdrv/dI.
//   (3) line regulation: VOUT moves by kline * (VIN - vin0) at DC (vin0: the VIN the parameters were taken at).
//   (4) output impedance beyond DC, the loop's roll-off: above the OTA's pole fa the loop gain T(s) = T0/(1 + s/wa)
//       falls and the closed-loop impedance rises from Rout to the open-loop stage's Ro:
//         Zout(s) = Rout * (1 + s/wa) / (1 + s*Rout/(wa*Ro))      (T0 = Ro/Rout - 1, taken at the load iac)
//       built as Rout (the slope of (1)-(2)) in series with Rx*s*tx/(1 + s*tx), Rx = Ro - Rout, tx = Rout/(wa*Ro).
//   (5) PSRR, the ripple transfer VIN -> VOUT (at the open output; the output capacitor at the pins then rolls it
//       off through Zout):
//         H(s) = kline * (1 + s/w1) / (1 + s/w2)
//       its two corners (the PSRR's two poles): w2 = wa*Ro/Rout, the loop's bandwidth in the ripple path, beyond
//       which the ripple reaches the output through the open-loop stage, and w1 = w2*kline/kol, where the
//       rejection 1/H starts to fall, kol = the open-loop stage's VIN -> VOUT gain (H(inf) = kol).
//
// The load current is a state of the model (node il, 1 V = 1 A), as a voltage source's branch current is in MNA.

`include "disciplines.vams"
`include "constants.vams"

module ldo_model(vin, vref, vout, vss);
    inout vin, vref, vout, vss;
    electrical vin, vref, vout, vss;
    electrical il;      // the load current I (V(il) in amperes)
    electrical ilp;     // I low-passed by tx (for the impedance's roll-off, eq. 4)
    electrical vlp;     // VIN low-passed by 1/w2 (for the ripple transfer, eq. 5)

    // (1) DC transfer
    parameter real beta = 0.5 from (0:1);          // divider ratio fb/VOUT
    parameter real vos = 0.0;                      // OTA input offset at the held code (V)
    parameter real a0 = 100.0 from (0:inf);        // OTA gain d(out - dio)/d(inp)
    parameter real vdio = 1.7;                     // mirror diode-side node at balance (V)
    // (2) output stage drive law
    parameter real vt0 = 1.9;                      // Vdrv where the EKV term is 1 (V)
    parameter real nut2 = 0.08 from (0:inf);       // 2 n UT of the pass seen at out (V)
    parameter real is = 1e-3 from (0:inf);         // specific current (A)
    parameter real ib = 1e-5 from (0:inf);         // pass current at no load (A)
    // (3) line regulation
    parameter real kline = 0.0;                    // dVOUT/dVIN at DC
    parameter real vin0 = 3.3;                     // VIN at which the parameters were taken (V)
    // (4), (5) dynamics
    parameter real fa = 1e4 from (0:inf);          // OTA's -3 dB frequency, loaded by the buffer (Hz)
    parameter real ro = 1e3 from (0:inf);          // open-loop output resistance of the stage at iac (ohm)
    parameter real kol = 100.0;                    // open-loop VIN -> VOUT gain of the stage at iac
    parameter real iac = 0.01 from (0:inf);        // load at which (4) and (5) are taken (A)

    real i, q, vdrv, vset, dq, rout_ac, rx, tx, w2;

    analog begin
        // Rout at iac, the slope of (1)-(2): dVdrv/dI = -nut2 * e^q/(e^q - 1) * dq/dI, dq/dI = 1/(2 sqrt(Is (I+Ib)))
        q = sqrt((iac + ib) / is);
        dq = 1.0 / (2.0 * sqrt(is * (iac + ib)));
        rout_ac = nut2 * exp(q) / (exp(q) - 1.0) * dq / (a0 * beta);
        rx = max(ro - rout_ac, 0.0);                           // (4) the rise from Rout to Ro
        w2 = 2.0 * `M_PI * fa * max(ro, rout_ac) / rout_ac;    // (4), (5) w2 = wa Ro/Rout
        tx = 1.0 / w2;                                         // (4) tx = Rout/(wa Ro)

        // (2) drive law at the present load (I + Ib floored at Ib/100: the pass carries no negative current)
        i = V(il, vss);
        q = sqrt(max(i + ib, ib * 0.01) / is);
        vdrv = vt0 - nut2 * ln(exp(q) - 1.0);
        // (1): the set point, the input error included
        vset = (V(vref, vss) + vos + (vdrv - vdio) / a0) / beta;
        // (3) + (5): H(s) VIN = kline*(vlp + ddt(vlp)/w1) with vlp = VIN/(1 + s/w2); kline/w1 = kol/w2
        vset = vset + kline * (V(vlp, vss) - vin0) + kol / w2 * ddt(V(vlp, vss));

        // state rows: vlp = VIN low-passed by 1/w2; ilp = I low-passed by tx
        I(vlp, vss) <+ V(vlp, vss) - V(vin, vss) + ddt(V(vlp, vss)) / w2;
        I(ilp, vss) <+ V(ilp, vss) - V(il, vss) + ddt(tx * V(ilp, vss));

        // the load current's row: VOUT = Vset - Rx*(I - ilp)   (eq. 4's series part; Rout is in Vset's slope)
        I(il, vss) <+ V(vout, vss) - (vset - rx * (V(il, vss) - V(ilp, vss)));
        // I leaves vout into the load and is drawn from vin (the pass's current)
        I(vss, vout) <+ V(il, vss);
        I(vin, vss) <+ V(il, vss);
    end
endmodule
