* Goosteer band: gain at code 8 and S11 at every code, 0.6 to 2.7 GHz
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

* With an EMF of 2, half the EMF is 1 and S11 is v(port) - 1.
* The pins are stepped with alter, because a reset would parse the circuit again.
.control
let supply = @vsupply[dc]
set worst_s11 = -1000
set worst_gain = -1000
set solved = 0
foreach k 0 1 2 3 4 5 6 7 8
  foreach pin 0 1 2 3 4 5 6 7
    let level = supply*($k gt $pin)
    alter v.xpins.vpin$pin dc = $&level
  end
  ac lin 43 0.6e9 2.7e9
  strcmp missing $curplot "ac1"
  if $missing = 0
    let solved = $solved + 1
    set solved = "$&solved"
    let s11 = db(v(port) - 1)
    let s11_max = vecmax(s11)
    if s11_max > $worst_s11
      set worst_s11 = "$&s11_max"
    end
    if $k = 8
      let gain = db(v(outp) - v(outn))
      let gain_min = vecmin(gain)
      set worst_gain = "$&gain_min"
    end
  end
  destroy all
end
if $solved = 9
  echo "gain_db = $worst_gain"
  echo "s11_db = $worst_s11"
else
  echo "band: the AC analysis ran at $solved of 9 codes, so no figure is given"
end
.endc
