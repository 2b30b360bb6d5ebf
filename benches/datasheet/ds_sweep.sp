* Goosteer datasheet sweep: gain, S11 and each output, 0.1 to 3 GHz, codes 0 to 8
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

* With an EMF of 2, half the EMF is 1 and S11 is v(port) - 1. Each code's curves go to
* sweep_code<k> in the run folder, one row a frequency (50 MHz steps, so 1.8 GHz is a point).
* The files have no extension because ngspice reads $k.txt as a variable named k.txt.
.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
set solved = 0
foreach k 0 1 2 3 4 5 6 7 8
  foreach pin 0 1 2 3 4 5 6 7
    let level = supply*($k gt $pin)
    alter v.xpins.vpin$pin dc = $&level
  end
  ac lin 59 0.1e9 3.0e9
  strcmp missing $curplot "ac1"
  if $missing = 0
    let solved = $solved + 1
    set solved = "$&solved"
    let gain_db = db(v(outp) - v(outn))
    let s11_db = db(v(port) - 1)
    let outp_db = db(v(outp))
    let outp_deg = 180*cph(v(outp))/pi
    let outn_db = db(v(outn))
    let outn_deg = 180*cph(v(outn))/pi
    wrdata sweep_code$k gain_db s11_db outp_db outp_deg outn_db outn_deg
  end
  destroy all
end
if $solved = 9
  echo "sweep_codes = $solved"
else
  echo "ds_sweep: the AC analysis ran at $solved of 9 codes, so no curve is given"
end
.endc
