* ---------------------------------------------------------------------
* codes.sp  whole-chain response at each of the eight trim codes
* ---------------------------------------------------------------------

.include ../../benches/chain.spice

Vdd  avdd   0 {vdd}
Vsig sig    0 dc 0 ac 1
Vsmp sample 0 {vdd}

.control
set wr_singlescale
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alterparam b2 = $bit2
      alterparam b1 = $bit1
      alterparam b0 = $bit0
      reset
      ac dec 40 1k 3meg
      let vod = v(outp) - v(outn)
      set record = "code$bit2$bit1$bit0"
      wrdata {$record}.txt vod

      * ngspice's own cut-off, for a check of the Python reading
      let gdb = db(vod)
      let target = gdb[0] - 3
      let fcut = -1
      meas ac fcut when gdb=target fall=1
      let code = 4*$bit2 + 2*$bit1 + $bit0
      let f3db_khz = fcut/1e3
      echo "f3db_khz_$&code = $&f3db_khz"
      destroy
    end
  end
end
.endc
.end
