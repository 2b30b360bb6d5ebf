* Saturation knee of single sg13_lv devices against the model's vdss
vdn dn 0 0.6
vgn gn 0 0.55
xmn dn gn 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
vdp dp 0 -0.6
vgp gp 0 -0.55
xmp dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=2

* The knee is taken where gds falls through twice its value at 0.6 V, on a 5 mV grid.
.control
foreach millivolts 500 600 700
  let gate = $millivolts/1000
  alter vgn dc = $&gate
  alter vgp dc = -$&gate
  op
  let vdss_n = @n.xmn.nsg13_lv_nmos[vdss]
  let vdss_p = @n.xmp.nsg13_lv_pmos[vdss]
  let margin_n = @n.xmn.nsg13_lv_nmos[vds] - vdss_n
  let margin_p = @n.xmp.nsg13_lv_pmos[vds] - vdss_p
  dc vdn 0 0.8 0.005
  let gds_n = deriv(-i(vdn))
  let gds_n_sat = gds_n[120]
  let knee_n = 0.005*mean(gds_n gt 2*gds_n_sat)*length(gds_n)
  set knee_n = "$&knee_n"
  dc vdp 0 -0.8 -0.005
  let gds_p = deriv(-i(vdp))
  let gds_p_sat = gds_p[120]
  let knee_p = 0.005*mean(gds_p gt 2*gds_p_sat)*length(gds_p)
  echo "vdss_n_$millivolts = $&op1.vdss_n"
  echo "knee_n_$millivolts = $knee_n"
  echo "vdss_p_$millivolts = $&op1.vdss_p"
  echo "knee_p_$millivolts = $&knee_p"
  echo "margin_n_$millivolts = $&op1.margin_n"
  echo "margin_p_$millivolts = $&op1.margin_p"
  destroy all
end
.endc
