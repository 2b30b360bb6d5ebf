* lnta_bias with lnta_core at code 8: balance, gain, S11, stage current and device margins
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/lnta_gm_cell.sp
.include $ROOT/circuits/lnta_match.sp
.include $ROOT/circuits/lnta_follower.sp
.include $ROOT/circuits/lnta_bank.sp
.include $ROOT/circuits/lnta_core.sp
.include $ROOT/circuits/lnta_bias.sp

.option method=gear reltol=1e-4

* separate supplies, so the bias current is read on its own
vddcore vdd 0 {vdd}
vddbias vddb 0 {vdd}

xbias vbn vbp vcn vcp vcm1 vbm vcm vtail vddb 0 lnta_bias
xcore in outp outn vdd vdd vdd vdd vdd vdd vdd vdd vbn vgpp vgpn vcn vcp vcm1 vbm vdd 0 lnta_core

* source, bond wire and pad
vsrc emf 0 dc 0 ac 1
xsource emf port in 0 source_network

* mixer-side loads
xloadp outp 0 output_load
xloadn outn 0 output_load

* Ideal stand-ins for lnta_cmfb. A choke holds each output at vcm, and each
* bank's PMOS gate bias is 0.45 VDD plus a source that the control section moves
* until its choke carries no current. A behavioural servo in the circuit leaves
* ss_cold without an operating point, so the loop is closed by Newton steps on
* the sources instead, starting from 0.45 VDD. The caps make
* the gate bias an AC ground, as the loop's caps do.
* At ss_cold the operating point often needs ngspice's transient fallback, so
* the chokes and caps are kept small enough for it to settle within about
* 1 us: 10 uH is 38 kohm at 0.6 GHz against the 50 ohm load, and 1 nF is
* 0.3 ohm against the 30 kohm gate resistors.
evcm vcm_copy 0 vcm 0 1
vchokep vcm_copy chokep 0
lchokep chokep outp 10u
vchoken vcm_copy choken 0
lchoken choken outn 10u
eservop servop_base 0 vdd 0 0.45
vservop servop servop_base 0
eservon servon_base 0 vdd 0 0.45
vservon servon servon_base 0
rservop servop vgpp 1k noisy=0
rservon servon vgpn 1k noisy=0
cservop vgpp 0 1n
cservon vgpn 0 1n

* remaining loads of lnta_cmfb on the bias nets
cvtail vtail 0 60f
cvcm vcm 0 40f

* integrating caps and zero resistors of lnta_cmfb, hung from vbp
xintegratep vbp zerop cap_cmim w=130u l=130u
xzerop vgpp zerop 0 rppd w=0.5u l=150u b=0
xintegraten vbp zeron cap_cmim w=143u l=143u
xzeron vgpn zeron 0 rppd w=0.5u l=89u b=0

.control
* servo the two gate biases, Newton steps on the bank PMOS gm, at most 8
set settled = 0
set steps = 0
op
repeat 8
  if length(v(outp)) eq 0
    echo "bias_core: operating point failed"
    quit 1
  end
  let ichoke_p = i(vchokep)
  let ichoke_n = i(vchoken)
  if (abs(ichoke_p) lt 20e-9) & (abs(ichoke_n) lt 20e-9)
    set settled = 1
  end
  if $settled = 0
    let next_p = v(servop) - v(servop_base) - ichoke_p / (8 * @n.xcore.xap.xcell0.xmp.nsg13_lv_pmos[gm])
    let next_n = v(servon) - v(servon_base) - ichoke_n / (8 * @n.xcore.xan.xcell0.xmp.nsg13_lv_pmos[gm])
    alter vservop dc = $&next_p
    alter vservon dc = $&next_n
    let steps = $steps + 1
    set steps = "$&steps"
    op
  end
end
if $settled = 0
  echo "bias_core: gate bias servo did not settle"
  quit 1
end
let servo_steps = $steps
let ichoke_p_na = 1e9 * i(vchokep)
let ichoke_n_na = 1e9 * i(vchoken)
print servo_steps ichoke_p_na ichoke_n_na

* stage and supply currents
let istage_ma = 1e3 * @n.xcore.xmatch.xmn1.nsg13_lv_nmos[ids]
let iunit_ua = 1e6 * @n.xcore.xan.xcell0.xmn.nsg13_lv_nmos[ids]
let ifollower_ma = 1e3 * @n.xcore.xfollow.xmf.nsg13_lv_nmos[ids]
let icore_ma = -1e3 * i(vddcore)
let ibias_ma = -1e3 * i(vddbias)
print istage_ma iunit_ua ifollower_ma icore_ma ibias_ma

* levels
let vcm_ratio = v(vcm) / v(vdd)
let y_v = v(xcore.y)
let n1_v = v(xcore.xmatch.n1)
let vcm1_v = v(vcm1)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vgpp_v = v(vgpp)
let vgpn_v = v(vgpn)
print vcm_ratio y_v n1_v vcm1_v vcn_v vcp_v vbn_v vbp_v vgpp_v vgpn_v

* bias internal levels: cascode feet, y copy, core drains
let vcn_foot_v = v(xbias.vcn_foot)
let vcp_head_v = v(vddb) - v(xbias.vcp_head)
let vcm1_foot_v = v(xbias.vcm1_foot)
let ycopy_v = v(xbias.ycopy)
let yr_v = v(xbias.yr)
let ycopy_drain_v = v(xbias.ycopy_drain)
let vng_v = v(xbias.vng)
let vpg_v = v(xbias.vpg)
let iref_ua = 1e6 * @n.xbias.xmcn1.nsg13_lv_nmos[ids]
print vcn_foot_v vcp_head_v vcm1_foot_v ycopy_v ycopy_drain_v yr_v vng_v vpg_v iref_ua

* Vds - Vdsat in mV (PSP vds and vdss, both in the NMOS sense)
let m_ap_n = 1e3 * (@n.xcore.xap.xcell0.xmn.nsg13_lv_nmos[vds] - @n.xcore.xap.xcell0.xmn.nsg13_lv_nmos[vdss])
let m_ap_nc = 1e3 * (@n.xcore.xap.xcell0.xmnc.nsg13_lv_nmos[vds] - @n.xcore.xap.xcell0.xmnc.nsg13_lv_nmos[vdss])
let m_ap_p = 1e3 * (@n.xcore.xap.xcell0.xmp.nsg13_lv_pmos[vds] - @n.xcore.xap.xcell0.xmp.nsg13_lv_pmos[vdss])
let m_ap_pc = 1e3 * (@n.xcore.xap.xcell0.xmpc.nsg13_lv_pmos[vds] - @n.xcore.xap.xcell0.xmpc.nsg13_lv_pmos[vdss])
let m_an_n = 1e3 * (@n.xcore.xan.xcell0.xmn.nsg13_lv_nmos[vds] - @n.xcore.xan.xcell0.xmn.nsg13_lv_nmos[vdss])
let m_an_nc = 1e3 * (@n.xcore.xan.xcell0.xmnc.nsg13_lv_nmos[vds] - @n.xcore.xan.xcell0.xmnc.nsg13_lv_nmos[vdss])
let m_an_p = 1e3 * (@n.xcore.xan.xcell0.xmp.nsg13_lv_pmos[vds] - @n.xcore.xan.xcell0.xmp.nsg13_lv_pmos[vdss])
let m_an_pc = 1e3 * (@n.xcore.xan.xcell0.xmpc.nsg13_lv_pmos[vds] - @n.xcore.xan.xcell0.xmpc.nsg13_lv_pmos[vdss])
let margin_unit_n_mv = min(m_ap_n, m_an_n)
let margin_unit_nc_mv = min(m_ap_nc, m_an_nc)
let margin_unit_p_mv = min(m_ap_p, m_an_p)
let margin_unit_pc_mv = min(m_ap_pc, m_an_pc)
let margin_unit_mv = min(min(margin_unit_n_mv, margin_unit_nc_mv), min(margin_unit_p_mv, margin_unit_pc_mv))
let margin_mn1_mv = 1e3 * (@n.xcore.xmatch.xmn1.nsg13_lv_nmos[vds] - @n.xcore.xmatch.xmn1.nsg13_lv_nmos[vdss])
let margin_mn1c_mv = 1e3 * (@n.xcore.xmatch.xmn1c.nsg13_lv_nmos[vds] - @n.xcore.xmatch.xmn1c.nsg13_lv_nmos[vdss])
let margin_mp1_mv = 1e3 * (@n.xcore.xmatch.xmp1.nsg13_lv_pmos[vds] - @n.xcore.xmatch.xmp1.nsg13_lv_pmos[vdss])
print margin_unit_n_mv margin_unit_nc_mv margin_unit_p_mv margin_unit_pc_mv margin_unit_mv margin_mn1_mv margin_mn1c_mv margin_mp1_mv

* balance and gain at 1.8 GHz (point 12), S11 over the band
ac lin 22 0.6e9 2.7e9
if length(frequency) ne 22
  echo "bias_core: AC analysis failed"
  quit 1
end
let vp = v(outp)[12]
let vn = v(outn)[12]
let imbalance_db = 20 * log10(abs(vp) / abs(vn))
let dphase = 180 / pi * (ph(vp) - ph(vn)) - 180
while dphase gt 180
  let dphase = dphase - 360
end
while dphase le -180
  let dphase = dphase + 360
end
let imbalance_deg = dphase
let gain_db = 20 * log10(abs(vp - vn) / 0.5)
let s11 = 20 * log10(abs(2 * v(port) - 1))
let s11_db = vecmax(s11)
print imbalance_db imbalance_deg gain_db s11_db

* matching stage and follower at 1.8 GHz, the lag taken from the inverting 180 deg
let yx = v(xcore.y)[12] / v(xcore.x)[12]
let yx_mag = abs(yx)
let ylag = 180 - 180 / pi * ph(yx)
while ylag gt 180
  let ylag = ylag - 360
end
while ylag le -180
  let ylag = ylag + 360
end
let y_lag_deg = ylag
let follower_gain = abs(v(xcore.yf)[12] / v(xcore.y)[12])
print yx_mag y_lag_deg follower_gain
.endc
.end
