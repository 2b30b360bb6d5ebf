* Goosteer blocker: a -15 dBm blocker switched on and off at code 8, with a weak wanted tone 50 MHz below it
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/lnta_netlist.sp

* Levels are available power from 50 ohm, so an EMF amplitude is sqrt(8*50*P).
.param code=8 blocker_dbm=-15 blocker_hz=1.8e9 wanted_dbm=-50 wanted_hz={blocker_hz-50e6}
.param blocker_emf={sqrt(8*50*10^(blocker_dbm/10)*1e-3)}
.param wanted_emf={sqrt(8*50*10^(wanted_dbm/10)*1e-3)}

* Timeline
* The run opens with a quiet lead, because the operating point can leave the loops' high-impedance
* nodes off their settled values (outp once sat 35 mV from where it came to rest 15 us later).
* One window is one period of the 50 MHz spacing. The wanted tone is on for the reference window,
* through the blocker and two windows after it, then in three bursts of one window each, the last
* near the end. Times after the blocker count from the end of its off-ramp (quiet).
.param lead=15u window=20n settle=6n ramp=2n edge=3n hold=100n
.param burst1=400n burst2=1.2u burst3=9.6u
.param reference={lead+settle+ramp+2n} on={reference+window} off={on+edge+hold} quiet={off+edge}
.param tail={settle+2*window} stop={quiet+burst3+window+ramp+1n}
.param pace_hz=2.5e9 maxstep=10n

.csparam blocker_dbm={blocker_dbm}
.csparam blocker_hz={blocker_hz}
.csparam wanted_dbm={wanted_dbm}
.csparam wanted_hz={wanted_hz}
.csparam wanted_emf_v={wanted_emf}
.csparam settle_s={settle}
.csparam window_s={window}
.csparam stop_s={stop}
.csparam maxstep_s={maxstep}

vsupply vdd 0 {vdd}

* Envelopes
venvelope_blocker blocker_envelope 0 pwl(0 0 {on} 0 {on+edge} 1 {off} 1 {off+edge} 0)
venvelope_wanted wanted_envelope 0 pwl(0 0 {reference-settle-ramp} 0 {reference-settle} 1 {quiet+tail} 1 {quiet+tail+ramp} 0
+ {quiet+burst1-settle-ramp} 0 {quiet+burst1-settle} 1 {quiet+burst1+window} 1 {quiet+burst1+window+ramp} 0
+ {quiet+burst2-settle-ramp} 0 {quiet+burst2-settle} 1 {quiet+burst2+window} 1 {quiet+burst2+window+ramp} 0
+ {quiet+burst3-settle-ramp} 0 {quiet+burst3-settle} 1 {quiet+burst3+window} 1 {quiet+burst3+window+ramp} 0)

* Both tones in the source's EMF
bblocker emf middle v = {blocker_emf}*v(blocker_envelope)*sin(2*pi*{blocker_hz}*time)
bwanted middle 0 v = {wanted_emf}*v(wanted_envelope)*sin(2*pi*{wanted_hz}*time)
xsource emf port pad 0 source_network
xdut pad outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 lnta
xloadp outp 0 output_load
xloadn outn 0 output_load
xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins

* Step pacing
* ngspice holds one largest step for the whole run, and 5 ps throughout would cost hours over the
* microseconds of recovery. Two capacitors on their own nodes, driven in quadrature at pace_hz while
* either tone is on, therefore bound the step by their truncation error (about 12 ps at 2.5 GHz)
* and let it grow to maxstep in between. They touch no net of the circuit.
bpace_cos pace_cos 0 v = (v(wanted_envelope) + v(blocker_envelope))*cos(2*pi*{pace_hz}*time)
bpace_sin pace_sin 0 v = (v(wanted_envelope) + v(blocker_envelope))*sin(2*pi*{pace_hz}*time)
cpace_cos pace_cos 0 1p
cpace_sin pace_sin 0 1p

.control
set num_threads=1

* Plan first, and an empty data file that the script refuses until this run has finished
print blocker_dbm blocker_hz wanted_dbm wanted_hz wanted_emf_v settle_s window_s > blocker_plan.txt
echo > blocker.txt

save outp outn vdd xdut.vgpp xdut.vgpn xdut.vcm wanted_envelope blocker_envelope
tran 1n $&stop_s 0 $&maxstep_s
rusage all

let reached = time[length(time) - 1]
if reached lt stop_s - 1p
  echo "blocker: the run stopped at $&reached s, short of its end"
else
  set wr_singlescale
  set wr_vecnames
  wrdata blocker.txt v(outp) v(outn) v(xdut.vgpp) v(xdut.vgpn) v(xdut.vcm) v(vdd) v(wanted_envelope) v(blocker_envelope)
end
.endc
