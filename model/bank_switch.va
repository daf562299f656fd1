// ---------------------------------------------------------------------
// bank_switch.va  thermometer-decoded bottom-plate switches of a bank
// ---------------------------------------------------------------------
`include "disciplines.vams"

module bank_switch(b1, b2, b3, b4, b5, b6, b7, t0, t1, t2, avdd, avss);
  inout b1, b2, b3, b4, b5, b6, b7, t0, t1, t2, avdd, avss;
  electrical b1, b2, b3, b4, b5, b6, b7, t0, t1, t2, avdd, avss;

  parameter real ron  = 700 from (0:inf);
  parameter real goff = 1e-12 from (0:inf);

  real half, code;

  analog begin
    // static trim pins at avdd logic
    half = V(avdd, avss) / 2;
    code = (V(t0, avss) > half) + 2 * (V(t1, avss) > half)
           + 4 * (V(t2, avss) > half);

    I(b1, avss) <+ V(b1, avss) * ((code >= 1) ? 1 / ron : goff);
    I(b2, avss) <+ V(b2, avss) * ((code >= 2) ? 1 / ron : goff);
    I(b3, avss) <+ V(b3, avss) * ((code >= 3) ? 1 / ron : goff);
    I(b4, avss) <+ V(b4, avss) * ((code >= 4) ? 1 / ron : goff);
    I(b5, avss) <+ V(b5, avss) * ((code >= 5) ? 1 / ron : goff);
    I(b6, avss) <+ V(b6, avss) * ((code >= 6) ? 1 / ron : goff);
    I(b7, avss) <+ V(b7, avss) * ((code >= 7) ? 1 / ron : goff);
  end
endmodule
