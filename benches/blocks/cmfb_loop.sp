* lnta_cmfb loop gain, codes 0 to 8, AC ground 10, 20 and 40 pF, both loops
.include $ROOT/circuits/lnta_gm_cell.sp
.include $ROOT/circuits/lnta_bank.sp
.include $ROOT/circuits/lnta_bias.sp
.include $ROOT/circuits/lnta_cmfb.sp
.include $ROOT/benches/fixture.sp
.option method=gear reltol=1e-4

.param code=8 cground=20p
vsupply vdd 0 {vdd}
xbias vbn vbp vcn vcp vcm1 vbm vcm vtail vdd 0 lnta_bias
xcmfb outp outn vgpp vgpn vbp vbn vcn vcp vcm vtail vdd 0 lnta_cmfb
xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins

* Banks with their sense nodes on an ideal AC ground, standing in for lnta_match
xap 0 outp t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vcn vcp vdd 0 lnta_bank units=5
xan 0 outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpn vcn vcp vdd 0 lnta_bank units=1
xwoutp outp 0 cparasitic c=30f
xwoutn outn 0 cparasitic c=30f

* mixer-side loads with a variable AC ground
xloadp outp groundp 0 rppd w=10u l=1.65u b=0
xgroundp groundp 0 cap_cmim w=100u l={133.3u*cground/20p}
xloadn outn groundn 0 rppd w=10u l=1.65u b=0
xgroundn groundn 0 cap_cmim w=100u l={133.3u*cground/20p}

* Loop gain from the output impedance (Blackman): the loop is killed by
* holding the gate bias at AC ground with 1 F, then T = Zkilled/Zclosed - 1.
iinject_p 0 outp dc 0 ac 0
iinject_n 0 outn dc 0 ac 0
ckill_p vgpp vdd 1e-18
ckill_n vgpn vdd 1e-18

.control
set worst_pm = 1000
set worst_code = -1
foreach cap 10p 20p 40p
  alterparam cground=$cap
  foreach k 0 1 2 3 4 5 6 7 8
    alterparam code=$k
    reset
    foreach side p n
      alter iinject_p acmag = 0
      alter iinject_n acmag = 0
      alter iinject_$side acmag = 1
      alter ckill_$side c = 1
      ac dec 20 1e3 1e8
      let killed = v(out$side)
      set killed_plot = $curplot
      alter ckill_$side c = 1e-18
      ac dec 20 1e3 1e8
      let loop = {$killed_plot}.killed/v(out$side) - 1
      let magnitude = mag(loop)
      let phase = cph(loop)*180/pi
      let index = vector(length(magnitude))
      let crossing = vecmax((magnitude gt 1)*(index + 1))
      let margin = -1000
      let ugf = 0
      if (phase[0] > -135) and (phase[0] < 45) and (magnitude[0] > 1) and (crossing < length(magnitude))
        let before = ln(magnitude[crossing - 1])
        let after = ln(magnitude[crossing])
        let fraction = before/(before - after)
        let margin = 180 + phase[crossing - 1] + fraction*(phase[crossing] - phase[crossing - 1])
        let ugf = 1e-6*exp(ln(real(frequency[crossing - 1])) + fraction*(ln(real(frequency[crossing])) - ln(real(frequency[crossing - 1]))))
      end
      echo "cmfb_pm_{$side}_{$cap}_code$k = $&margin"
      echo "cmfb_ugf_mhz_{$side}_{$cap}_code$k = $&ugf"
      if margin < $worst_pm
        set worst_pm = "$&margin"
      end
      destroy all
    end
  end
end
echo "cmfb_pm_deg = $worst_pm"
.endc
.end
