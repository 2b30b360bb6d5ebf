* lnta_bias driving lnta_match: the matching stage's gm against the balance condition
.include $ROOT/circuits/lnta_bias.sp
.include $ROOT/circuits/lnta_match.sp
.include $ROOT/circuits/lnta_follower.sp

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
xbias vbn vbp vcn vcp vcm1 vbm vcm vtail vdd 0 lnta_bias
xmatch x y vbm vcm1 vdd 0 lnta_match

* A copy of the follower, for its gain in the balance condition. It has its own
* supply and an ideal drive, so it neither loads y nor adds to the bias current.
vfollow vddfollow 0 {vdd}
vfollow_in follow_in 0 dc 0 ac 1
xfollow follow_in yf vddfollow 0 lnta_follower
cangates yf 0 200f ; An bank gates and wiring

* x is DC-free as in lnta_core. The ideal source and cap are bench stand-ins
* for the input network.
vx xs 0 dc 0 ac 0
cx xs x 1
xwx x 0 cparasitic c=30f
xwy y 0 cparasitic c=20f

* AC test current into y, and an AC short on y that is open until altered
iy 0 y dc 0 ac 0
vyshort y yshort dc 0
cyshort yshort 0 1e-18

* bias loads other than the matching stage
cvcn vcn 0 480f
cvcp vcp 0 480f
cvcm1 vcm1 0 100f
cvcm vcm 0 40f
cvtail vtail 0 60f
cvbn vbn 0 1p

* integrating caps and zero resistors of lnta_cmfb on vbp, the gate-bias ends on AC ground
xintegratep vbp zerop cap_cmim w=130u l=130u
xzerop vdd zerop 0 rppd w=0.5u l=150u b=0
xintegraten vbp zeron cap_cmim w=143u l=143u
xzeron vdd zeron 0 rppd w=0.5u l=89u b=0

* copy of Rf with a small test current, read for its value at this corner
irf 0 rf_probe dc 10u
xrfcopy rf_probe 0 0 rppd w=4u l=5.8u

.control
op
if length(v(y)) eq 0
  echo "bias_match: operating point failed"
  quit 1
end

* stage current and device small-signal figures
let imatch_ma = 1e3 * @n.xmatch.xmn1.nsg13_lv_nmos[ids]
let gm_n1 = @n.xmatch.xmn1.nsg13_lv_nmos[gm]
let gm_p1 = @n.xmatch.xmp1.nsg13_lv_pmos[gm]
let gds_n1 = @n.xmatch.xmn1.nsg13_lv_nmos[gds]
let gds_n1c = @n.xmatch.xmn1c.nsg13_lv_nmos[gds]
let gm_n1c = @n.xmatch.xmn1c.nsg13_lv_nmos[gm]
let gmb_n1c = @n.xmatch.xmn1c.nsg13_lv_nmos[gmb]
let gds_p1 = @n.xmatch.xmp1.nsg13_lv_pmos[gds]

* the cascoded Mn1 and Mp1 in parallel at y
let gout_n = gds_n1 * gds_n1c / (gm_n1c + gmb_n1c + gds_n1c + gds_n1)
let ro_ohm = 1 / (gds_p1 + gout_n)
let ro_n1_kohm = 1e-3 / gout_n
let ro_p1_kohm = 1e-3 / gds_p1
let rf_ohm = v(rf_probe) / 10e-6
let gm_ms = 1e3 * (gm_n1 + gm_p1)
let gm_n1_ms = 1e3 * gm_n1
let gm_p1_ms = 1e3 * gm_p1
let gm_rf = (gm_n1 + gm_p1) * rf_ohm
let rf_ro = rf_ohm / ro_ohm
let av_predicted = (gm_rf - 1) / (1 + rf_ro)
print imatch_ma gm_n1_ms gm_p1_ms gm_ms ro_n1_kohm ro_p1_kohm ro_ohm rf_ohm gm_rf rf_ro av_predicted

* levels
let x_v = v(x)
let y_v = v(y)
let n1_v = v(xmatch.n1)
let vbm_v = v(vbm)
let vcm1_v = v(vcm1)
let vdsat_n1_v = @n.xmatch.xmn1.nsg13_lv_nmos[vdss]
let vdsat_p1_v = @n.xmatch.xmp1.nsg13_lv_pmos[vdss]
let margin_n1_mv = 1e3 * (v(xmatch.n1) - vdsat_n1_v)
let margin_p1_mv = 1e3 * (v(vdd) - v(y) - abs(vdsat_p1_v))
let margin_n1c_mv = 1e3 * (v(y) - v(xmatch.n1) - @n.xmatch.xmn1c.nsg13_lv_nmos[vdss])
let isupply_ma = -1e3 * i(vsupply)
let ibias_ma = isupply_ma - imatch_ma
print x_v y_v n1_v vbm_v vcm1_v margin_n1_mv margin_n1c_mv margin_p1_mv isupply_ma ibias_ma

* y/x at low frequency with x driven
alter vx acmag = 1
ac lin 1 10e6 10e6
let av_10meg = abs(v(y) / v(x))
ac lin 1 100e6 100e6
let av_100meg = abs(v(y) / v(x))
let av_error = av_100meg / op1.av_predicted - 1
echo "av_10meg = $&ac1.av_10meg"
echo "av_100meg = $&av_100meg"
echo "av_error = $&av_error"

* balance: abs(Av) times the follower's gain against the five-unit ratio
let follower_gain = abs(v(yf) / v(follow_in))
let balance_target = 1 + 5 / follower_gain * (1 + op1.rf_ro)
let balance_ratio = op1.gm_rf / balance_target
echo "follower_gain = $&follower_gain"
echo "balance_target = $&balance_target"
echo "balance_ratio = $&balance_ratio"

* The stage's own transconductance at 100 MHz, with y held at AC ground. It
* includes the cascode's share of Mn1's current and the divider that Mp1's
* coupling cap forms with its gate, which the device gm above leaves out.
alter cyshort = 1
ac lin 1 100e6 100e6
let gm_ac = real(1 / op1.rf_ohm - i(vyshort) / v(x))
let gm_ac_ms = 1e3 * gm_ac

* output conductance at y at 100 MHz, x held at AC ground
alter cyshort = 1e-18
alter vx acmag = 0
alter iy acmag = 1
ac lin 1 100e6 100e6
let ro_ac_ohm = 1 / (real(1 / v(y)) - 1 / op1.rf_ohm)
let rf_ro_ac = op1.rf_ohm / ro_ac_ohm
let gm_rf_ac = ac3.gm_ac * op1.rf_ohm
let balance_target_ac = 1 + 5 / ac2.follower_gain * (1 + rf_ro_ac)
let balance_ratio_ac = gm_rf_ac / balance_target_ac
let av_predicted_ac = (gm_rf_ac - 1) / (1 + rf_ro_ac)
let av_error_ac = ac2.av_100meg / av_predicted_ac - 1
echo "gm_ac_ms = $&ac3.gm_ac_ms"
echo "ro_ac_ohm = $&ro_ac_ohm"
echo "gm_rf_ac = $&gm_rf_ac"
echo "rf_ro_ac = $&rf_ro_ac"
echo "balance_target_ac = $&balance_target_ac"
echo "balance_ratio_ac = $&balance_ratio_ac"
echo "av_predicted_ac = $&av_predicted_ac"
echo "av_error_ac = $&av_error_ac"
.endc
.end
