* lnta_bias operating point with its consumers as loads
.include $ROOT/circuits/lnta_bias.sp

.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
xbias vbn vbp vcn vcp vcm1 vbm vcm vtail vdd 0 lnta_bias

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

* AC test currents for the output impedance of the replica loop and the unit replica
ibm 0 vbm dc 0 ac 0
ibn 0 vbn dc 0 ac 0

* Mp1 gate net of lnta_match
xrmp vbm gmp 0 rppd w=0.5u l=59u b=0
xcmp gmp 0 cap_cmim w=32u l=32u

.control
op
if length(v(vbn)) eq 0
  echo "bias_dc: operating point failed"
  quit 1
end

* currents
let iref_ua = 1e6 * @n.xbias.xmcn1.nsg13_lv_nmos[ids]
let iunit_ua = 1e6 * @n.xbias.xmbn.nsg13_lv_nmos[ids]
let gm_unit_ms = 1e3 * @n.xbias.xmbn.nsg13_lv_nmos[gm]
let imatch_ma = 1e3 * 4 * abs(@n.xbias.xmrp.nsg13_lv_pmos[ids])
let icore_ua = 1e6 * (@n.xbias.xmcn1.nsg13_lv_nmos[ids] + @n.xbias.xmcn2.nsg13_lv_nmos[ids])
let itail_ua = 1e6 * @n.xbias.xmtp.nsg13_lv_pmos[ids]
let istartup_na = 1e9 * (abs(@n.xbias.xmskick.nsg13_lv_nmos[ids]) + abs(@n.xbias.xmsup.nsg13_lv_pmos[ids]))
let ikick_na = 1e9 * @n.xbias.xmskick.nsg13_lv_nmos[ids]
* gm of the unit copy times the core resistor, flat if the reference tracks rppd
let gm_r_unit = @n.xbias.xmbn.nsg13_lv_nmos[gm] * v(xbias.core_source) / @n.xbias.xmcn2.nsg13_lv_nmos[ids]
let isupply_ma = -1e3 * i(vsupply)
print iref_ua icore_ua iunit_ua gm_unit_ms gm_r_unit imatch_ma itail_ua istartup_na ikick_na isupply_ma

* levels
let vbn_v = v(vbn)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vcm1_v = v(vcm1)
let vbm_v = v(vbm)
let vcm_v = v(vcm)
let vdd_v = v(vdd)
let vtail_v = v(vtail)
print vbn_v vcn_v vcp_v vcm1_v vbm_v vcm_v vtail_v

* input device drain levels: unit replica, cascode gate feet, matching-stage copies
let vds_n_v = v(xbias.unit_drain)
let vcn_foot_v = v(xbias.vcn_foot)
let vcp_head_v = v(vdd) - v(xbias.vcp_head)
let yr_v = v(xbias.yr)
let ycopy_v = v(xbias.ycopy)
let vcm1_foot_v = v(xbias.vcm1_foot)
let vcm1_headroom_v = v(vdd) - v(vcm1)
print vds_n_v vcn_foot_v vcp_head_v yr_v ycopy_v vcm1_foot_v vcm1_headroom_v

* supply drift of the core: gm R of the unit copy at 1.08 and 1.32 V, this corner's process and temperature
alter vsupply dc = 1.08
op
let gm_r_low = @n.xbias.xmbn.nsg13_lv_nmos[gm] * v(xbias.core_source) / @n.xbias.xmcn2.nsg13_lv_nmos[ids]
let iref_low_ua = 1e6 * @n.xbias.xmcn1.nsg13_lv_nmos[ids]
alter vsupply dc = 1.32
op
let gm_r_high = @n.xbias.xmbn.nsg13_lv_nmos[gm] * v(xbias.core_source) / @n.xbias.xmcn2.nsg13_lv_nmos[ids]
let iref_high_ua = 1e6 * @n.xbias.xmcn1.nsg13_lv_nmos[ids]
let gm_r_drift_pct = 100 * (gm_r_high - op2.gm_r_low) / op1.gm_r_unit
let iref_drift_pct = 100 * (iref_high_ua - op2.iref_low_ua) / op1.iref_ua
print gm_r_drift_pct iref_drift_pct
let vdd_nominal = op1.vdd_v
alter vsupply dc = $&vdd_nominal

* Output impedance of each replica loop. A loop with little phase margin shows a
* peak above the low-frequency impedance, so the peak ratio stays near 0 dB.
alter ibm acmag = 1
ac dec 20 1k 10g
let zbm = abs(v(vbm))
let zvbm_kohm = zbm[0] / 1e3
let zvbm_peak_db = 20 * log10(vecmax(zbm) / zbm[0])
print zvbm_kohm zvbm_peak_db
alter ibm acmag = 0
alter ibn acmag = 1
ac dec 20 1k 10g
let zbn = abs(v(vbn))
let zvbn_kohm = zbn[0] / 1e3
let zvbn_peak_db = 20 * log10(vecmax(zbn) / zbn[0])
print zvbn_kohm zvbn_peak_db
.endc
.end
