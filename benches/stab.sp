* Goosteer stab: output loop phase margins and the input loop's least |1 + T|
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/lnta_netlist.sp

* The blocks are wired as in lnta, with a 0 V probe and an AC current injection at each
* place a loop is measured. Each place joins two one-ports, so with I injected into the
* node and i flowing into the probed side, T = i/(I - i), and 1 + T = I/(I - i).
.param code=8
vsupply vdd 0 {vdd}
vsource emf 0 dc 0
xsource emf port pad 0 source_network
vprobe_in pad in 0
iinject_in 0 pad dc 0 ac 0
xcore in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vbp vbp vcn vcp vcm1 vbm vdd 0 lnta_core
xbias vbn vbp vcn vcp vcm1 vbm vcm vtail vdd 0 lnta_bias
xcmfb sense_p sense_n vcm vtail vdd 0 lnta_cmfb
vprobe_p outp sense_p 0
vprobe_n outn sense_n 0
iinject_p 0 outp dc 0 ac 0
iinject_n 0 outn dc 0 ac 0
xloadp outp 0 output_load
xloadn outn 0 output_load
xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins
xwire_vbn vbn 0 cparasitic c=10f
xwire_vbp vbp 0 cparasitic c=10f
xwire_vcn vcn 0 cparasitic c=10f
xwire_vcp vcp 0 cparasitic c=10f
xwire_vcm1 vcm1 0 cparasitic c=5f
xwire_vbm vbm 0 cparasitic c=5f
xwire_vcm vcm 0 cparasitic c=5f
xwire_vtail vtail 0 cparasitic c=5f

.control
* Output loops: phase margin where |T| falls through 1, taken between the two
* nearest points. The count of points above 1 gives the crossing, since |T| falls monotonically.
set worst_pm = 1000
foreach k 1 2 3 4 5 6 7 8
  alterparam code=$k
  reset
  foreach side p n
    alter iinject_p acmag = 0
    alter iinject_n acmag = 0
    alter iinject_$side acmag = 1
    ac dec 40 1e3 1e10
    let loop = i(vprobe_$side)/(1 - i(vprobe_$side))
    let magnitude = mag(loop)
    let phase = cph(loop)*180/pi
    let crossing = floor(mean(magnitude gt 1)*length(magnitude) + 0.5)
    let margin = -1000
    if magnitude[0] le 1
      echo "stab: loop $side at code $k has |T| below 1 at the lowest frequency"
    else
      if real(loop[0]) le 0
        echo "stab: loop $side at code $k feeds back positively at the lowest frequency"
      else
        if crossing ge length(magnitude)
          echo "stab: loop $side at code $k keeps |T| above 1 to the highest frequency"
        else
          let before = ln(magnitude[crossing - 1])
          let after = ln(magnitude[crossing])
          let fraction = before/(before - after)
          let margin = 180 + phase[crossing - 1] + fraction*(phase[crossing] - phase[crossing - 1])
        end
      end
    end
    if margin < $worst_pm
      set worst_pm = "$&margin"
    end
    destroy all
  end
end
echo "cmfb_pm_deg = $worst_pm"

* Input loop: least |1 + T| from 10 MHz to 30 GHz over codes 0 to 8
set worst_margin = 1000
foreach k 0 1 2 3 4 5 6 7 8
  alterparam code=$k
  reset
  alter iinject_in acmag = 1
  ac dec 50 1e7 3e10
  let difference = mag(1/(1 - i(vprobe_in)))
  let least = vecmin(difference)
  if least < $worst_margin
    set worst_margin = "$&least"
  end
  destroy all
end
echo "match_margin = $worst_margin"
.endc
