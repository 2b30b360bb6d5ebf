* lnta_cmfb operating point, supply current and the gate bias range against what the cells need
.include $ROOT/circuits/lnta_gm_cell.sp
.include $ROOT/circuits/lnta_bank.sp
.include $ROOT/circuits/lnta_bias.sp
.include $ROOT/circuits/lnta_cmfb.sp
.include $ROOT/benches/fixture.sp
.option method=gear reltol=1e-4

.param code=8
vsupply vdd 0 {vdd}
vloops vdd vdd_loops 0
xbias vbn vbp vcn vcp vcm1 vbm vcm vtail vdd 0 lnta_bias
xcmfb outp outn vgpp vgpn vbp vbn vcn vcp vcm vtail vdd_loops 0 lnta_cmfb
xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins

* Banks with their sense nodes on an ideal AC ground, standing in for lnta_match
xap 0 outp t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vcn vcp vdd 0 lnta_bank units=5
xan 0 outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpn vcn vcp vdd 0 lnta_bank units=1
xloadp outp 0 output_load
xloadn outn 0 output_load
xwoutp outp 0 cparasitic c=30f
xwoutn outn 0 cparasitic c=30f

* A second copy with its outputs held 100 mV off vcm by ideal sources, so each
* amplifier drives its gate bias to the end of its swing
ecopy vcm_copy 0 vcm 0 1
vswingp swingp vcm_copy dc 0.1
vswingn swingn vcm_copy dc 0.1
xswing swingp swingn swing_gpp swing_gpn vbp vbn vcn vcp vcm_copy vtail vdd 0 lnta_cmfb

.control
set needed_low = 10
set needed_high = -10
set worst_offset = 0
foreach k 0 1 8
  alterparam code=$k
  reset
  op
  let offset = 1000*max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
  let low = min(v(vgpp), v(vgpn))
  let high = max(v(vgpp), v(vgpn))
  if offset > $worst_offset
    set worst_offset = "$&offset"
  end
  if low < $needed_low
    set needed_low = "$&low"
  end
  if high > $needed_high
    set needed_high = "$&high"
  end
  let gate_p = v(vgpp)
  let gate_n = v(vgpn)
  let supply = 1e6*i(vloops)
  echo "cmfb_vgpp_code$k = $&gate_p"
  echo "cmfb_vgpn_code$k = $&gate_n"
  echo "cmfb_supply_ua_code$k = $&supply"
end

* ends of the swing, outputs high then low
alter vswingp dc = 0.1
alter vswingn dc = 0.1
op
let high_end = min(v(swing_gpp), v(swing_gpn))
set swing_high = "$&high_end"
alter vswingp dc = -0.1
alter vswingn dc = -0.1
op
let low_end = max(v(swing_gpp), v(swing_gpn))
set swing_low = "$&low_end"
let spare_low = 1000*($needed_low - $swing_low)
let spare_high = 1000*($swing_high - $needed_high)
echo "cmfb_swing_low = $swing_low"
echo "cmfb_swing_high = $swing_high"
echo "cmfb_spare_low_mv = $&spare_low"
echo "cmfb_spare_high_mv = $&spare_high"
echo "cmfb_offset_mv = $worst_offset"
.endc
.end
