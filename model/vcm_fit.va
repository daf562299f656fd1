// ---------------------------------------------------------------------
// vcm_fit.va  fitted common-mode reference level
// ---------------------------------------------------------------------
`include "disciplines.vams"

module vcm_fit(vcm, avss);
  inout vcm, avss;
  electrical vcm, avss;

  parameter real level = 1.5;
  parameter real rout  = 1e3 from (0:inf);

  analog begin
    I(vcm, avss) <+ (V(vcm, avss) - level) / rout;
  end
endmodule
