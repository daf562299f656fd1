// ---------------------------------------------------------------------
// follower_fit.va  fitted output follower pair
// ---------------------------------------------------------------------
`include "disciplines.vams"

module follower_fit(inp, inn, outp, outn, ref);
  inout inp, inn, outp, outn, ref;
  electrical inp, inn, outp, outn, ref;

  // each side, out - ref = a0 + a1 u + a2 u^2 + a3 u^3 with u = in - ref
  parameter real a0   = 0;
  parameter real a1   = 0.86;
  parameter real a2   = 0;
  parameter real a3   = 0;
  parameter real rout = 7e3 from (0:inf);
  parameter real cin  = 0 from [0:inf);

  real up, un;

  analog begin
    up = V(inp, ref);
    un = V(inn, ref);
    I(outp, ref) <+ (V(outp, ref) - (a0 + a1 * up + a2 * up * up + a3 * up * up * up)) / rout;
    I(outn, ref) <+ (V(outn, ref) - (a0 + a1 * un + a2 * un * un + a3 * un * un * un)) / rout;
    I(inp, ref)  <+ ddt(cin * V(inp, ref));
    I(inn, ref)  <+ ddt(cin * V(inn, ref));
  end
endmodule
