* lnta_cmfb operating point and trim range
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
op
let offset_p = 1000*(v(outp)-v(vcm))
let offset_n = 1000*(v(outn)-v(vcm))
let vcm_na = 1e9*i(vcm)
let gm_p = 1000*(@n.xcmfb.xm_trimp.nsg13_lv_pmos[gm] + @n.xcmfb.xm_sinkp.nsg13_lv_nmos[gm])
let gm_n = 1000*(@n.xcmfb.xm_trimn.nsg13_lv_pmos[gm] + @n.xcmfb.xm_sinkn.nsg13_lv_nmos[gm])
let standing_p = 1e6*@n.xcmfb.xm_trimp.nsg13_lv_pmos[ids]
let standing_n = 1e6*@n.xcmfb.xm_trimn.nsg13_lv_pmos[ids]
let supply_ua = -1e6*i(vdd)
echo "cmfb_offset_p_mv = $&offset_p"
echo "cmfb_offset_n_mv = $&offset_n"
echo "cmfb_vcm_current_na = $&vcm_na"
echo "cmfb_trim_gm_p_ms = $&gm_p"
echo "cmfb_trim_gm_n_ms = $&gm_n"
echo "cmfb_standing_p_ua = $&standing_p"
echo "cmfb_standing_n_ua = $&standing_n"
echo "cmfb_supply_ua = $&supply_ua"

* trim range: bank error at which the output leaves vcm by 10 mV
* -999 marks a range that did not end inside the sweep, or a failed measure
dc ierrp -500u 500u 2u
let err = v(outp)-v(vcm)
let lo = 1
let hi = -1
meas dc lo when err=-0.01 cross=last
meas dc hi when err=0.01 cross=1
let range_neg = 1e6*lo
let range_pos = 1e6*hi
if lo > 0
  let range_neg = -999
end
if hi < 0
  let range_pos = -999
end
echo "cmfb_range_neg_p_ua = $&range_neg"
echo "cmfb_range_pos_p_ua = $&range_pos"

dc ierrn -120u 120u 0.5u
let err = v(outn)-v(vcm)
let lo = 1
let hi = -1
meas dc lo when err=-0.01 cross=last
meas dc hi when err=0.01 cross=1
let range_neg = 1e6*lo
let range_pos = 1e6*hi
if lo > 0
  let range_neg = -999
end
if hi < 0
  let range_pos = -999
end
echo "cmfb_range_neg_n_ua = $&range_neg"
echo "cmfb_range_pos_n_ua = $&range_pos"
.endc
.end
