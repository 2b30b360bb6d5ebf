* lnta_cmfb loop gain at codes 8, 1 and 0, both outputs
.include $ROOT/circuits/lnta_cmfb.sp
.option method=gear reltol=1e-4

* supplies and stand-ins for lnta_bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vmid mid 0 {vdd/2}
itail vtail 0 10u
xm_tail vtail vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1

xcmfb portp portn vcm vtail vdd 0 lnta_cmfb

* loop probes: series 0 V source in the port wire, current injected at the node
vprobep portp outp dc 0 ac 0
iprobep 0 outp dc 0 ac 0
vproben portn outn dc 0 ac 0
iproben 0 outn dc 0 ac 0

* Ap bank stand-in: current error, output resistance, device and wire capacitance
ierrp 0 outp dc 0
rbankp outp mid 20k
cdevp outp 0 0.5p
xcwirep outp 0 cparasitic c=30f
xrloadp outp loadp 0 rppd w=5u l=0.85u b=0
xcloadp loadp 0 cap_cmim w=115u l=115u

* An bank stand-in
ierrn 0 outn dc 0
rbankn outn mid 20k
cdevn outn 0 0.5p
xcwiren outn 0 cparasitic c=30f
xrloadn outn loadn 0 rppd w=5u l=0.85u b=0
xcloadn loadn 0 cap_cmim w=115u l=115u

.control
set num_threads=1
let pm_worst = 999
let code_r = vector(3)
let code_r[0] = 20k
let code_r[1] = 160k
let code_r[2] = 100meg
let code_n = vector(3)
let code_n[0] = 8
let code_n[1] = 1
let code_n[2] = 0
let k = 0
while k < 3
  alter rbankp = code_r[k]
  alter rbankn = code_r[k]
  alter vprobep acmag=1
  alter vproben acmag=1
  alter iprobep acmag=0
  alter iproben acmag=0
  ac dec 20 10 1g
  set run1 = $curplot
  let vp1 = v(outp)
  let ip1 = i(vprobep)
  let vn1 = v(outn)
  let in1 = i(vproben)
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=1
  alter iproben acmag=1
  ac dec 20 10 1g

* Both sides of the probe are one-ports here, so Tian's two-port T is zero by
* construction. The loop gain is the ratio of the block's port admittance to
* the node's, which the same four probe quantities give.
  let tp = -(i(vprobep)*{$run1}.vp1)/(v(outp)*{$run1}.ip1)
  let tn = -(i(vproben)*{$run1}.vn1)/(v(outn)*{$run1}.in1)
  let tp_db = db(tp)
  let tn_db = db(tn)
  let tp_ph = 180/pi*cph(tp)
  let tn_ph = 180/pi*cph(tn)
  let ugf_p = -1
  let ugf_n = -1
  meas ac ugf_p when tp_db=0 fall=last
  meas ac ugf_n when tn_db=0 fall=last
  let code = code_n[k]
  if ugf_p > 0
    meas ac php find tp_ph at=ugf_p
    let pm_p = 180 + php
    echo "cmfb_pm_p_code$&code = $&pm_p"
    echo "cmfb_ugf_p_code$&code = $&ugf_p"
  else
    let pm_p = -999
    echo "cmfb_pm_p_code$&code = -999"
  end
  if ugf_n > 0
    meas ac phn find tn_ph at=ugf_n
    let pm_n = 180 + phn
    echo "cmfb_pm_n_code$&code = $&pm_n"
    echo "cmfb_ugf_n_code$&code = $&ugf_n"
  else
    let pm_n = -999
    echo "cmfb_pm_n_code$&code = -999"
  end
  if code > 0
    if pm_p < pm_worst
      let pm_worst = pm_p
    end
    if pm_n < pm_worst
      let pm_worst = pm_n
    end
  end
  let k = k + 1
end
echo "cmfb_pm_deg = $&pm_worst"
.endc
.end
