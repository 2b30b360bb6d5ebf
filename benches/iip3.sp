* Goosteer iip3: two tones at 1.78 and 1.80 GHz at code 8, supply power, and the differential output written for scripts/two_tone.py
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/lnta_netlist.sp

* Each tone is pin_dbm available from 50 ohm, so its EMF amplitude is sqrt(8*50*P).
* The 50 ns window holds whole periods of the 20 MHz spacing, so all four tones fall on its bins.
.param code=8 pin_dbm=-25 low_hz=1.78e9 high_hz=1.80e9 start=12n window=50n maxstep=5p
.param emf={sqrt(8*50*10^(pin_dbm/10)*1e-3)}
.csparam pin_dbm={pin_dbm}
.csparam low_hz={low_hz}
.csparam high_hz={high_hz}
.csparam emf_v={emf}
.csparam start_s={start}
.csparam window_s={window}
.csparam maxstep_s={maxstep}

vsupply vdd 0 {vdd}
vtone_low emf middle dc 0 sin(0 {emf} {low_hz})
vtone_high middle 0 dc 0 sin(0 {emf} {high_hz})
xsource emf port pad 0 source_network
xdut pad outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 lnta
xloadp outp 0 output_load
xloadn outn 0 output_load
xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins

.control
set num_threads=1

* Plan first, and an empty data file that the script refuses until this run has finished
print pin_dbm low_hz high_hz emf_v start_s window_s > two_tone_plan.txt
echo > two_tone.txt

save outp outn vdd vsupply#branch
let stop = start_s + window_s
tran 2p $&stop 0 $&maxstep_s
linearize v(outp) v(outn) v(vdd) i(vsupply)

* The run must reach the window's end, or the file stays empty
let reached = time[length(time) - 1]
if reached lt stop - 1p
  echo "two_tone: the run stopped at $&reached s, short of the window's end"
else
  let window = (time gt start_s - 1p) and (time lt stop - 1p)
  let power = -1000*mean(window*v(vdd)*i(vsupply))/mean(window)
  echo "power_mw = $&power"
  let swing = v(outp) - v(outn)
  set wr_singlescale
  set wr_vecnames
  wrdata two_tone.txt swing
end
.endc
