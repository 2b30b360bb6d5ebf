* lnta_cmfb settling after code steps 8, 1, 0, 8
.include $ROOT/circuits/lnta_cmfb.sp
.option method=gear reltol=1e-4

* supplies and stand-ins for lnta_bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vmid mid 0 {vdd/2}
itail vtail 0 10u
xm_tail vtail vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1

xcmfb outp outn vcm vtail vdd 0 lnta_cmfb


* Bank stand-ins. Codes step 8, 1, 0, 8 at 20, 40 and 60 us; the error is
* 5 % of the code-8 current, scaled with the code, of opposite sign on the
* two outputs.
vgbank gbank 0 pwl(0 50u 20u 50u 20.01u 6.25u 40u 6.25u 40.01u 0.1u 60u 0.1u 60.01u 50u)
ierrp 0 outp pwl(0 150u 20u 150u 20.01u 18.75u 40u 18.75u 40.01u 0 60u 0 60.01u 150u)
ierrn 0 outn pwl(0 -30u 20u -30u 20.01u -3.75u 40u -3.75u 40.01u 0 60u 0 60.01u -30u)

* Ap bank stand-in
bbankp outp mid i=(v(outp)-v(mid))*v(gbank)
cdevp outp 0 0.5p
xcwirep outp 0 cparasitic c=30f
xrloadp outp loadp 0 rppd w=5u l=0.85u b=0
xcloadp loadp 0 cap_cmim w=115u l=115u

* An bank stand-in
bbankn outn mid i=(v(outn)-v(mid))*v(gbank)
cdevn outn 0 0.5p
xcwiren outn 0 cparasitic c=30f
xrloadn outn loadn 0 rppd w=5u l=0.85u b=0
xcloadn loadn 0 cap_cmim w=115u l=115u

.control
set num_threads=1
save outp outn vcm
tran 5n 80u 0 10n
let errp = v(outp)-v(vcm)
let errn = v(outn)-v(vcm)
let settle_worst = 0
let static_worst = 0
let failed = 0
foreach out p n
  foreach step 20 40 60
    let t_end = ($step + 19.9)*1e-6
    let t_from = $step*1e-6 + 20n
    let t_to = ($step + 20)*1e-6 - 20n
    let final = -1
    meas tran final find err$out at=t_end
    let dev = abs(err$out - final) - 5m
    let t_last = -1
    meas tran t_last when dev=0 cross=last from=t_from to=t_to
    let dev_start = 1
    meas tran dev_start find dev at=t_from
    if t_last < 0
* no crossing: settled from the start, or never settled
      let settle = 0
      if dev_start > 0
        let failed = failed + 1
      end
    else
      let settle = 1e6*(t_last - t_from + 20n)
    end
    let static = 1000*abs(final)
    echo "cmfb_settle_{$out}_after_$step = $&settle"
    echo "cmfb_static_{$out}_after_$step = $&static"
    if settle > settle_worst
      let settle_worst = settle
    end
    if static > static_worst
      let static_worst = static
    end
  end
end
let peak_p = 1000*maximum(abs(errp))
let peak_n = 1000*maximum(abs(errn))
echo "cmfb_peak_p_mv = $&peak_p"
echo "cmfb_peak_n_mv = $&peak_n"
echo "cmfb_settle_us = $&settle_worst"
echo "cmfb_static_error_mv = $&static_worst"
echo "cmfb_step_failed_measures = $&failed"
.endc
.end
