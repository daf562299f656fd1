* ---------------------------------------------------------------------
* bank.sp  trim_cap capacitance at every code
* ---------------------------------------------------------------------

.include ../cells/trim_cap.spice
.include ../cells/trim_array.spice

.param b2=0 b1=0 b0=0

* ---------------------------------------------------------------------
* supply and code
* ---------------------------------------------------------------------
Vdd avdd 0 {vdd}
Vt0 t0   0 {b0*vdd}
Vt1 t1   0 {b1*vdd}
Vt2 t2   0 {b2*vdd}

* ---------------------------------------------------------------------
* bank at the node common mode, driven at the cut-off
* ---------------------------------------------------------------------
Vtop top 0 dc {vdd*5/11} ac 1
Xdut top t0 t1 t2 avdd 0 trim_cap

.control
set num_threads=1

* one admittance record per code; the current into the bank is -i(Vtop)
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alterparam b2 = $bit2
      alterparam b1 = $bit1
      alterparam b0 = $bit0
      reset
      ac lin 1 200k 200k
      let yre = -real(i(Vtop))
      let yim = -imag(i(Vtop))
      wrdata bank_$bit2$bit1$bit0 yre yim
      destroy
    end
  end
end
.endc
.end
