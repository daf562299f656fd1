* ---------------------------------------------------------------------
* trim_search.spice  picks the trim code closest to 200 kHz
* ---------------------------------------------------------------------
* Eight .ac runs of the whole chain. Leaves the picked code in the
* parameters b2 b1 b0 and in the vectors code and code_f3db. A code whose
* -3 dB point is not found is skipped; no code found stops the run.

.control
let code = -1
let code_f3db = 0
let code_err = 1e30
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alterparam b2 = $bit2
      alterparam b1 = $bit1
      alterparam b0 = $bit0
      reset
      ac dec 40 1k 3meg
      let vod = v(outp) - v(outn)
      let gdb = db(vod)
      let gref = gdb[0]
      let target = gref - 3
      let fcut = -1
      meas ac fcut when gdb=target fall=1
      if fcut > 0
        let err = abs(log(fcut/200e3))
        if err < code_err
          let code_err = err
          let code = 4*$bit2 + 2*$bit1 + $bit0
          let code_f3db = fcut
        end
      end
      destroy
    end
  end
end
if code < 0
  echo "error: no trim code gave a -3 dB point"
  quit 1
end
let pick2 = floor(code/4)
let pick1 = floor((code - 4*pick2)/2)
let pick0 = code - 4*pick2 - 2*pick1
alterparam b2 = $&pick2
alterparam b1 = $&pick1
alterparam b0 = $&pick0
reset
.endc
