* Matching stage on its bias: abs(y/x) at 100 MHz, stage current and device margins at code 8
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/lnta_netlist.sp

.param code=8
vsupply vdd 0 {vdd}
vsource emf 0 dc 0 ac 1
xsource emf port pad 0 source_network
xdut pad outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 lnta
xloadp outp 0 output_load
xloadn outn 0 output_load
xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins

.control
op
strcmp missing $curplot "op1"
if $missing = 0
  * currents and levels
  let istage_ma = abs(1000*@n.xdut.xcore.xmatch.xmp1.nsg13_lv_pmos[ids])
  let ireplica_ua = 1e6*@n.xdut.xbias.xmrs.nsg13_lv_nmos[ids]
  let ifollow_ma = 1000*@n.xdut.xcore.xfollow.xmf.nsg13_lv_nmos[ids]
  let isupply_ma = -1000*vsupply#branch
  let y_v = v(xdut.xcore.y)
  let yr_v = v(xdut.xbias.yr)
  let vbm_v = v(xdut.vbm)
  let vcm1_v = v(xdut.vcm1)
  print istage_ma ireplica_ua ifollow_ma isupply_ma y_v yr_v vbm_v vcm1_v

  * margins over Vdsat, as in headroom.sp
  let margin_mn1_mv = 1000*(@n.xdut.xcore.xmatch.xmn1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmatch.xmn1.nsg13_lv_nmos[vdss])
  let margin_mn1c_mv = 1000*(@n.xdut.xcore.xmatch.xmn1c.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmatch.xmn1c.nsg13_lv_nmos[vdss])
  let margin_mp1_mv = 1000*(@n.xdut.xcore.xmatch.xmp1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmatch.xmp1.nsg13_lv_pmos[vdss])
  let stage_least_mv = min(margin_mn1_mv, min(margin_mn1c_mv, margin_mp1_mv))
  print margin_mn1_mv margin_mn1c_mv margin_mp1_mv stage_least_mv

  * abs(y/x) below the y pole, then the follower and the balance at 1.8 GHz
  ac lin 1 100e6 100e6
  let yx_100mhz = abs(v(xdut.xcore.y)/v(xdut.xcore.x))
  print yx_100mhz
  ac lin 1 1.8e9 1.8e9
  let yx_1800mhz = abs(v(xdut.xcore.y)/v(xdut.xcore.x))
  let af_1800mhz = abs(v(xdut.xcore.yf)/v(xdut.xcore.y))
  let balance_db = db(abs(v(outp))/abs(v(outn)))
  let gain_db = db(abs(v(outp)-v(outn))/0.5)
  print yx_1800mhz af_1800mhz balance_db gain_db
else
  echo "stage_hold: no operating point, so no figure is given"
end
.endc
.end
