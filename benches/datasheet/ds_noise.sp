* Goosteer datasheet noise: NF at 1.8 GHz for codes 1 to 8, the loads' own noise removed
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

* The summary vectors are noise voltages (V/sqrt(Hz)) at the output, so they add as squares.
* The fixture holds the source resistor at 290 K.
.control
let supply = @vsupply[dc]
foreach k 1 2 3 4 5 6 7 8
  foreach pin 0 1 2 3 4 5 6 7
    let level = supply*($k gt $pin)
    alter v.xpins.vpin$pin dc = $&level
  end
  noise v(outp,outn) vsource lin 1 1.8e9 1.8e9 1
  setplot noise1
  let total = onoise_spectrum^2
  let loads = {onoise_n.xloadp.xload.nr1}^2 + {onoise_r.xloadp.xground.r1}^2 + {onoise_n.xloadn.xload.nr1}^2 + {onoise_r.xloadn.xground.r1}^2
  let source = {onoise_r.xsource.rsource}^2
  let nf = 10*log10((total - loads)/source)
  echo "nf_db_code$k = $&nf"
  destroy all
end
.endc
