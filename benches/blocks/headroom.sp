* Goosteer headroom: saturation margin of every signal-path device at code 8
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/lnta_netlist.sp

.param code=8
vsupply vdd 0 {vdd}
vsource emf 0 dc 0
xsource emf port pad 0 source_network
xdut pad outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 lnta
xloadp outp 0 output_load
xloadn outn 0 output_load
xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins

* The device list is generated from this run's own deck (deck.sp in the run folder), so it
* follows the circuit files. Each margin is the model's Vds - Vdsat (vds - vdss of PSP 103,
* both taken in the NMOS sense, so a PMOS gives |Vds| - |Vdsat|).
.control
op
strcmp missing $curplot "op1"
if $missing = 0
  shell rm -f margins.cir
  shell python3 $ROOT/scripts/signal_path.py deck.sp xdut margins.cir
  source margins.cir
else
  echo "headroom: no operating point, so no margin is given"
end
.endc
