* Goosteer codes: gain steps, range and output balance at 1.8 GHz
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/lnta_netlist.sp

.param code=8
vsupply vdd 0 {vdd}
vsource emf 0 dc 0 ac 2
xsource emf port pad 0 source_network
xdut pad outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 lnta
xloadp outp 0 output_load
xloadn outn 0 output_load
xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins
.include $ROOT/benches/warm_start.sp

* Gain of each code first, code 8 last, then the figures against code 8. The warm start
* has solved code 8 once, so each code's operating point below starts from its loop nodes.
* keepopinfo leaves the AC's own operating point in plot op1, so the offset costs no second
* DC solution. The pins are stepped with alter, because a reset would parse the circuit again.
.control
option keepopinfo
let supply = @vsupply[dc]
let gains = 0*vector(9)
set worst_db = 0
set worst_deg = 0
set worst_offset = 0
set solved = 0
foreach k 1 2 3 4 5 6 7 8
  foreach pin 0 1 2 3 4 5 6 7
    let level = supply*($k gt $pin)
    alter v.xpins.vpin$pin dc = $&level
  end
  ac lin 1 1.8e9 1.8e9
  let offset = -1
  let offset = 1000*max(abs(op1.v(outp) - op1.v(xdut.vcm)), abs(op1.v(outn) - op1.v(xdut.vcm)))
  strcmp missing $curplot "ac1"
  if ($missing = 0) and (offset >= 0)
    let solved = $solved + 1
    set solved = "$&solved"
  end
  if offset > $worst_offset
    set worst_offset = "$&offset"
  end
  let gain = db(v(outp) - v(outn))
  set gain = "$&gain"
  let balance_db = abs(db(v(outp)) - db(v(outn)))
  let balance_deg = abs(ph(-v(outp)/v(outn)))*180/pi
  if balance_db > $worst_db
    set worst_db = "$&balance_db"
  end
  if balance_deg > $worst_deg
    set worst_deg = "$&balance_deg"
  end
  setplot const
  let gains[$k] = $gain
  destroy all
end

let step_error = 0
foreach k 1 2 3 4 5 6 7
  let error = abs(gains[$k] - gains[8] - 20*log10($k/8))
  if error > step_error
    let step_error = error
  end
end
let range = gains[8] - gains[1]
if $solved = 8
  echo "step_error_db = $&step_error"
  echo "range_db = $&range"
  echo "imbalance_db = $worst_db"
  echo "imbalance_deg = $worst_deg"
  echo "offset_mv = $worst_offset"
else
  echo "codes: the AC analysis and its operating point ran at $solved of 8 codes, so no figure is given"
end
.endc
