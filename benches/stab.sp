* Goosteer stab: output loop phase margins and the input loop's least |1 + T|
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/lnta_netlist.sp

* lnta is placed whole, and the kill capacitors reach its gate-bias nodes by name. The input
* loop is measured with a 0 V probe and an AC current injected at the pad: the place joins
* two one-ports, so with I injected into the node and i flowing into the probed side,
* T = i/(I - i), and 1 + T = I/(I - i).
* Each output loop runs through its output and its bank's gate bias, and at code 0 also
* through the trim cell inside lnta_cmfb, so no wire outside the block breaks it. It is
* taken from the output impedance instead: with the gate bias held at AC ground by 1 F the
* loop is killed, and T = Zkilled/Zclosed - 1.
.param code=8
vsupply vdd 0 {vdd}
vsource emf 0 dc 0
xsource emf port pad 0 source_network
vprobe_in pad in 0
iinject_in 0 pad dc 0 ac 0
xdut in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 lnta
iinject_p 0 outp dc 0 ac 0
iinject_n 0 outn dc 0 ac 0
ckill_p xdut.vgpp vdd 1e-18
ckill_n xdut.vgpn vdd 1e-18
xloadp outp 0 output_load
xloadn outn 0 output_load
xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins
.include $ROOT/benches/warm_start.sp

.control
* For each code, with the pins stepped by alter (the warm start has solved code 8):
* Output loops: phase margin at the last fall of |T| through 1, taken between the two
* nearest points. The loop feeds back negatively when its phase at the lowest frequency lies
* between -135 and 45 degrees: about 0 for a proportional loop and -90 for an integrating
* one, which may sit a hair past -90 with its real part below zero.
* Input loop: least |1 + T| from 10 MHz to 30 GHz.
let supply = @vsupply[dc]
set worst_pm = 1000
set worst_margin = 1000
foreach k 0 1 2 3 4 5 6 7 8
  foreach pin 0 1 2 3 4 5 6 7
    let level = supply*($k gt $pin)
    alter v.xpins.vpin$pin dc = $&level
  end
  foreach side p n
    alter iinject_p acmag = 0
    alter iinject_n acmag = 0
    alter iinject_$side acmag = 1
    alter ckill_$side c = 1
    ac dec 20 1e3 1e9
    let killed = v(out$side)
    set killed_plot = $curplot
    alter ckill_$side c = 1e-18
    ac dec 20 1e3 1e9
    let loop = {$killed_plot}.killed/v(out$side) - 1
    let magnitude = mag(loop)
    let phase = cph(loop)*180/pi
    let index = vector(length(magnitude))
    let crossing = vecmax((magnitude gt 1)*(index + 1))
    let margin = -1000
    if magnitude[0] le 1
      echo "stab: loop $side at code $k has |T| below 1 at the lowest frequency"
    else
      if (phase[0] le -135) or (phase[0] ge 45)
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
    echo "cmfb_pm_{$side}_code$k = $&margin"
    if margin < $worst_pm
      set worst_pm = "$&margin"
    end
    destroy all
  end
  alter iinject_p acmag = 0
  alter iinject_n acmag = 0
  alter iinject_in acmag = 1
  ac dec 50 1e7 3e10
  let difference = mag(1/(1 - i(vprobe_in)))
  let least = vecmin(difference)
  echo "match_margin_code$k = $&least"
  if least < $worst_margin
    set worst_margin = "$&least"
  end
  alter iinject_in acmag = 0
  destroy all
end
echo "cmfb_pm_deg = $worst_pm"
echo "match_margin = $worst_margin"
.endc
