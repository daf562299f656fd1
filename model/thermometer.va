// ---------------------------------------------------------------------
// thermometer.va  trim decoder of a capacitor bank
// ---------------------------------------------------------------------
`include "disciplines.vams"

module thermometer(s1, s2, s3, s4, s5, s6, s7, t0, t1, t2, avdd, avss);
  inout s1, s2, s3, s4, s5, s6, s7, t0, t1, t2, avdd, avss;
  electrical s1, s2, s3, s4, s5, s6, s7, t0, t1, t2, avdd, avss;

  real half, high, code;

  analog begin
    // static trim pins at avdd logic
    high = V(avdd, avss);
    half = high / 2;
    code = (V(t0, avss) > half) + 2 * (V(t1, avss) > half)
           + 4 * (V(t2, avss) > half);

    V(s1, avss) <+ (code >= 1) ? high : 0;
    V(s2, avss) <+ (code >= 2) ? high : 0;
    V(s3, avss) <+ (code >= 3) ? high : 0;
    V(s4, avss) <+ (code >= 4) ? high : 0;
    V(s5, avss) <+ (code >= 5) ? high : 0;
    V(s6, avss) <+ (code >= 6) ? high : 0;
    V(s7, avss) <+ (code >= 7) ? high : 0;
  end
endmodule
