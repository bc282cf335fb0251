// pohreu: behavioural model of Pohreu, the 2.45 GHz current-reuse LNA on IHP SG13G2.
// Ports as the transistor-level LNA `pohreu` in circuits/pohreu.spice (RFIN RFOUT VDD VSS EN),
// so the model drops in where the LNA sits. Continuous-time only (OpenVAF: no cross, timer,
// transition, idtmod or absdelay). Compiled by `make model` into build/pohreu.osdi.
//
// Equations (v is the gate voltage, the voltage across cin; k the enable factor, 0 to 1):
//   input:    rfin --[noise en]-- ni --rin--lin--g--cin-- vss       v = V(g, vss)
//             the LNA's input is a series RLC: the inductors' losses and gm1 Ls / Ct in rin,
//             Lg + Ls in lin, the gate capacitance (Cgs1 + CM with CIN in series) in cin
//   output:   i_out = k (gm v - a3 v^3), into rfout, with gout and cout from rfout to vss
//   feedback: cf from rfout to ni (the LNA's reverse path for S12: Cgd of M1 and M2 and the
//             couplings of the wiring)
//   supply:   idd k from vdd to vss
//   enable:   k = (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / ven)) / 2
//   noise:    en^2 = 4 k_B T0 rn (V^2/Hz) in series with the input port, T0 = 290 K, so
//             F = 1 + rn / 50 from a 50 ohm source, whatever the match
// Parameter defaults: the model bench's fit at the typical corner (tt, 1.2 V, 27 C) on the
// extracted core (signoff sim signoff/pohreu.toml model --corner tt); each corner's fit is in
// its run folder's model_params.txt.

`include "disciplines.vams"
`include "constants.vams"

module pohreu(rfin, rfout, vdd, vss, en);
    inout rfin, rfout, vdd, vss, en;
    electrical rfin, rfout, vdd, vss, en;
    electrical ni;      // the input after the noise source: the noiseless LNA's input
    electrical nl;      // between rin and lin
    electrical g;       // the gate: top of cin

    // small signal, from the S-parameters of the transistors
    (* desc = "transconductance, output current per gate volt", units = "S" *)
    parameter real gm = 27.82m from (0:inf);
    (* desc = "input series resistance: inductor losses plus gm1 Ls / Ct", units = "Ohm" *)
    parameter real rin = 36.56 from (0:inf);
    (* desc = "input series inductance: Lg + Ls, with the gate network's slope", units = "H" *)
    parameter real lin = 13.05n from (0:inf);
    (* desc = "input series capacitance: the gate's, with CIN in series", units = "F" *)
    parameter real cin = 334.8f from (0:inf);
    (* desc = "output conductance at rfout: RM and M2's drain, seen through COUT", units = "S" *)
    parameter real gout = 16.31m from [0:inf);
    (* desc = "output capacitance at rfout to vss", units = "F" *)
    parameter real cout = 610.1f from [0:inf);
    (* desc = "feedback capacitance from rfout to rfin (reverse isolation, S12)", units = "F" *)
    parameter real cf = 51.94f from [0:inf);
    // large signal, from the transistors' own 1 dB compression point (review R9)
    (* desc = "cubic coefficient of the output current; 0 never compresses", units = "A/V^3" *)
    parameter real a3 = 1.633 from [0:inf);
    // noise, from the transistors' noise figure
    (* desc = "input noise resistance: F = 1 + rn / 50 ohm", units = "Ohm" *)
    parameter real rn = 40.76 from [0:inf);
    // supply and enable
    (* desc = "supply current from vdd to vss when enabled", units = "A" *)
    parameter real idd = 1.211m from [0:inf);
    (* desc = "width of the enable's tanh around VDD / 2", units = "V" *)
    parameter real ven = 50m from (0:inf);

    localparam real T0 = 290.0;     // the noise figure's standard temperature, K

    real k, v;

    analog begin
        // enable: smooth, 0 with EN at VSS, 1 with EN at VDD
        k = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / ven));

        // noise: every noise of the LNA (the inductors' losses, M1's channel, the tank, M2, RM,
        // the bias) referred to the input as one white voltage in series with the port; the
        // circuit below makes no noise of its own. The LNA's input noise current and its
        // correlation are left out: the model's NF is the LNA's from a 50 ohm source only
        V(rfin, ni) <+ white_noise(4.0 * `P_K * T0 * rn, "rn");

        // input: series rin, lin, cin from the port to vss; v across cin
        I(ni, nl) <+ V(ni, nl) / rin;
        V(nl, g) <+ ddt(lin * I(nl, g));
        I(g, vss) <+ ddt(cin * V(g, vss));
        v = V(g, vss);

        // output: the transconductor into rfout, with its cubic compression, and the output
        // conductance and capacitance
        I(rfout, vss) <+ -k * (gm * v - a3 * v * v * v);
        I(rfout, vss) <+ gout * V(rfout, vss) + ddt(cout * V(rfout, vss));

        // feedback capacitance from rfout to the input
        I(rfout, ni) <+ ddt(cf * V(rfout, ni));

        // supply current
        I(vdd, vss) <+ k * idd;
    end
endmodule
