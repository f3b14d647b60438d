// gm_va: behavioural model of Tunella's gm_cell, the fully differential subthreshold
// transconductor (PMOS pair on a PTAT tail, NMOS loads, source-coupled CMFB).
//
//   I1 - I2 = itail tanh(V(inp, inn) / (2 n UT)) / (1 + s / (2 pi fp))
//   UT = k T / q at $temperature,   gm = itail / (2 n UT) at Vd = 0
//
// fp is the cell's excess phase as one pole: its transconductance lags by atan(f / fp) (its
// inner nodes: the split pair's middle node, the tail); the pole is an inner node x whose
// voltage is I1 - I2 in microamperes (so that it stays well above the solver's voltage
// tolerance).
// Each pair drives the differential current (I1 - I2)/2 into its outputs: + into OUTP,
// - into OUTN (non-inverting: INP up, more current into OUTP). Beside it:
//   go     the output conductance per side, differential only (go/2 from OUTP to OUTN)
//   cin    the input capacitance per side, to VSS
//   cout   the output capacitance per side, to VSS
//   gcm    the CMFB as a common-mode hold: the same current gcm ((Voutp + Voutn)/2 - Vvcm)
//          out of both outputs, so the differential path is untouched
//   sid    the white density of the differential output current I1 - I2, short-circuited
//          (A^2/Hz, from the transistor cell's .noise), and fnc its flicker corner (Hz):
//          S(f) = sid (1 + fnc / f)
// The model builds with OpenVAF, which is continuous-time only: no event is used.

`include "constants.vams"
`include "disciplines.vams"

module gm_va(inp, inn, outp, outn, vcm, vss);
    inout inp, inn, outp, outn, vcm, vss;
    electrical inp, inn, outp, outn, vcm, vss;
    electrical x;

    // defaults: the model bench's figures at tt (1.2 V, 27 C)
    parameter real itail = 0.2807e-6 from (0:inf); // tail current (A)
    parameter real n = 1.44 from (0.5:10);         // slope factor of the pair, from gm at zero
    parameter real go = 2.91e-9 from [0:inf);      // output conductance per side (S)
    parameter real cin = 0.122e-12 from [0:inf);   // input capacitance per side (F)
    parameter real cout = 0.196e-12 from [0:inf);  // output capacitance per side (F)
    parameter real gcm = 1e-3 from (0:inf);        // common-mode hold conductance (S)
    parameter real sid = 2.08e-25 from [0:inf);    // white noise of I1 - I2 (A^2/Hz)
    parameter real fnc = 3.7e3 from [0:inf);       // flicker corner of that noise (Hz)
    parameter real fp = 18.7e6 from (0:inf);       // excess-phase pole of the transconductance (Hz)

    real ut, id, icm;

    analog begin
        ut = `P_K * $temperature / `P_Q;
        // the pair, I1 - I2, through the pole: 1e-6 (V(x) + ddt(V(x)) / (2 pi fp)) = id
        id = itail * tanh(V(inp, inn) / (2.0 * n * ut));
        I(x) <+ 1e-6 * V(x) - id;
        I(x) <+ 1e-6 * ddt(V(x)) / (2.0 * `M_PI * fp);
        // half of it out of each side
        I(outn, outp) <+ 0.5e-6 * V(x);
        // output conductance, differential only: go per side to the outputs' midpoint
        I(outp, outn) <+ 0.5 * go * V(outp, outn);
        // CMFB: hold the outputs' common mode at VCM, with equal currents on both sides
        icm = gcm * (0.5 * (V(outp, vss) + V(outn, vss)) - V(vcm, vss));
        I(outp, vss) <+ icm;
        I(outn, vss) <+ icm;
        // parasitic capacitance per side
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
        // noise of I1 - I2, carried (as the signal) by half its value from OUTN to OUTP
        I(outn, outp) <+ white_noise(0.25 * sid, "white");
        I(outn, outp) <+ flicker_noise(0.25 * sid * fnc, 1.0, "flicker");
    end
endmodule
