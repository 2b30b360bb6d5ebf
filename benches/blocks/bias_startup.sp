* lnta_bias start-up on a 100 us supply ramp from 0 V
.include $ROOT/circuits/lnta_bias.sp

.option method=gear reltol=1e-4

* The DC value serves the reference operating point, the ramp the transient.
vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd} 120u {vdd})
xbias vbn vbp vcn vcp vcm1 vbm vcm vtail vdd 0 lnta_bias

* Bleed on the core NMOS gate. Without it the core leaves the zero state on its
* own in simulation and the start-up is never exercised, so it stands in for
* leakage that holds the core off. The operating point below sees it too.
xbleed xbias.vng 0 0 rppd w=0.5u l=480u b=0

* one bank gate net: rppd bias resistor and coupling cap
.subckt gatenet bias
xr bias gate 0 rppd w=0.5u l=57.7u b=0
xc gate 0 cap_cmim w=36u l=36u
.ends

* NMOS gate nets of both banks, 2 x 8 cells
xgn1 vbn gatenet
xgn2 vbn gatenet
xgn3 vbn gatenet
xgn4 vbn gatenet
xgn5 vbn gatenet
xgn6 vbn gatenet
xgn7 vbn gatenet
xgn8 vbn gatenet
xgn9 vbn gatenet
xgn10 vbn gatenet
xgn11 vbn gatenet
xgn12 vbn gatenet
xgn13 vbn gatenet
xgn14 vbn gatenet
xgn15 vbn gatenet
xgn16 vbn gatenet

* follower sink and trim NMOS gates on vbn, cascode gates (16 x 30 fF),
* Mn1 cascode, loop inputs, tail mirrors
cvbn vbn 0 250f
cvcn vcn 0 480f
cvcp vcp 0 480f
cvcm1 vcm1 0 100f
cvcm vcm 0 40f
cvtail vtail 0 60f

* Mp1 gate net of lnta_match
xrmp vbm gmp 0 rppd w=0.5u l=59u b=0
xcmp gmp 0 cap_cmim w=32u l=32u

* Integrating caps and zero resistors of lnta_cmfb on vbp. Their gate-bias ends go
* to vdd, which loads vbp on the ramp more than the loops' high-impedance outputs do.
xintegratep vbp zerop cap_cmim w=130u l=130u
xzerop vdd zerop 0 rppd w=0.5u l=150u b=0
xintegraten vbp zeron cap_cmim w=143u l=143u
xzeron vdd zeron 0 rppd w=0.5u l=89u b=0

.control
* reference operating point at full supply
op
if length(v(vbn)) eq 0
  echo "bias_startup: operating point failed"
  quit 1
end
let iref_op_ua = 1e6 * @n.xbias.xmcn2.nsg13_lv_nmos[ids]
let vbn_op = v(vbn)
let vbp_op = v(vbp)
let vbm_op = v(vbm)
let vcm1_op = v(vcm1)
* the core current is read as the drop on its resistor during the ramp
let rcore_ohm = v(xbias.core_source) / @n.xbias.xmcn2.nsg13_lv_nmos[ids]
print iref_op_ua

save vdd xbias.core_source vbn vbp vbm vcn vcp vcm1 vcm vtail xbias.sense vsupply#branch @n.xbias.xmskick.nsg13_lv_nmos[ids] @n.xbias.xmsup.nsg13_lv_pmos[ids]
tran 20n 120u 0 20n uic
let iref_ua = 1e6 * v(xbias.core_source) / op1.rcore_ohm
let npoints = length(time)
let iref_final_ua = iref_ua[npoints - 1]
print iref_final_ua

* The core must land within its design range and within 2 % of the operating point
* found at full supply, never just near its own end value, so a dead core fails.
let low_ua = 30
let high_ua = 150
let in_range = (op1.iref_op_ua gt low_ua) & (op1.iref_op_ua lt high_ua) & (iref_final_ua gt low_ua) & (iref_final_ua lt high_ua)
* vbm must also settle within 10 mV, which holds the stage current within about 7 %
let error = abs(iref_ua - op1.iref_op_ua) / op1.iref_op_ua
let bad = (error gt 0.02) | (abs(v(vbm) - op1.vbm_op) gt 0.01)
let last_bad = -1
let first_up = -1
let index = 0
while index lt npoints
  if bad[index]
    let last_bad = index
  end
  if (first_up lt 0) & (iref_ua[index] gt 0.5 * op1.iref_op_ua)
    let first_up = index
  end
  let index = index + 1
end
if first_up ge 0
  let start_vdd_v = v(vdd)[first_up]
  print start_vdd_v
end
let started = in_range & (last_bad lt npoints - 1)
if started
  let settle_time = 0
  if last_bad ge 0
    let settle_time = time[last_bad + 1]
  end
  let ready_us = 1e6 * (settle_time - 100e-6)
  if ready_us lt 0
    let ready_us = 0
  end
  print ready_us
else
  echo "bias_startup: reference never reached its operating point"
end

* levels at the end against the operating point, and the start-up sense node
let vbn_error_mv = 1e3 * (v(vbn)[npoints - 1] - op1.vbn_op)
let vbp_error_mv = 1e3 * (v(vbp)[npoints - 1] - op1.vbp_op)
let vbm_error_mv = 1e3 * (v(vbm)[npoints - 1] - op1.vbm_op)
let vcm1_error_mv = 1e3 * (v(vcm1)[npoints - 1] - op1.vcm1_op)
let sense_final_mv = 1e3 * v(xbias.sense)[npoints - 1]
let kick = @n.xbias.xmskick.nsg13_lv_nmos[ids]
let pullup = @n.xbias.xmsup.nsg13_lv_pmos[ids]
let istartup_final_na = 1e9 * (abs(kick[npoints - 1]) + abs(pullup[npoints - 1]))
let ikick_peak_ua = 1e6 * vecmax(abs(kick))
let isupply_final_ma = -1e3 * vsupply#branch[npoints - 1]
print vbn_error_mv vbp_error_mv vbm_error_mv vcm1_error_mv sense_final_mv istartup_final_na ikick_peak_ua isupply_final_ma

* a reference that never started fails the run, after its levels are printed
if started eq 0
  quit 1
end
.endc
.end
