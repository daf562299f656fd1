// ---------------------------------------------------------------------
// gm_fit.va  fitted pseudo-differential transconductor
// ---------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module gm_fit(inp, inn, outp, outn, ref);
  inout inp, inn, outp, outn, ref;
  electrical inp, inn, outp, outn, ref;
  electrical lag;

  // transfer, i = gm (v + c3 v^3 + c5 v^5)
  parameter real gm    = 16e-6 from (0:inf);
  parameter real c3    = 0;
  parameter real c5    = 0;
  parameter real fpole = 1e9 from (0:inf);

  // each output and input, i = go u + go3 u^3 with u = out - ref
  parameter real go    = 0 from [0:inf);
  parameter real go3   = 0;
  parameter real cout  = 0 from [0:inf);
  parameter real cin   = 0 from [0:inf);

  // node common mode, held at ref as the cmfb does
  parameter real gcm   = 1e-3 from (0:inf);

  real v, i, up, un, vocm;

  analog begin
    // mirror pole, on the input difference so the lag node works in volts
    I(lag, ref) <+ V(lag, ref) - V(inp, inn);
    I(lag, ref) <+ ddt(V(lag, ref)) / (2 * `M_PI * fpole);

    v = V(lag, ref);
    i = gm * (v + c3 * v * v * v + c5 * v * v * v * v * v);
    I(outn, outp) <+ i / 2;

    up = V(outp, ref);
    un = V(outn, ref);
    I(outp, ref) <+ go * up + go3 * up * up * up + ddt(cout * up);
    I(outn, ref) <+ go * un + go3 * un * un * un + ddt(cout * un);
    I(inp, ref)  <+ ddt(cin * V(inp, ref));
    I(inn, ref)  <+ ddt(cin * V(inn, ref));

    vocm = (V(outp, ref) + V(outn, ref)) / 2;
    I(outp, ref) <+ gcm * vocm;
    I(outn, ref) <+ gcm * vocm;
  end
endmodule
