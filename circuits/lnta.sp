* Goosteer LNTA top level
.subckt lnta in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd vss
xcore in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vgpn vcn vcp vcm1 vbm vdd vss lnta_core
xbias vbn vbp vcn vcp vcm1 vbm vcm vtail vdd vss lnta_bias
xcmfb outp outn vgpp vgpn vbp vbn vcn vcp vcm vtail vdd vss lnta_cmfb

* bias wiring, core to bias block
xwire_vbn vbn vss cparasitic c=10f
xwire_vbp vbp vss cparasitic c=10f
xwire_vcn vcn vss cparasitic c=10f
xwire_vcp vcp vss cparasitic c=10f
xwire_vcm1 vcm1 vss cparasitic c=5f
xwire_vbm vbm vss cparasitic c=5f
xwire_vcm vcm vss cparasitic c=5f
xwire_vtail vtail vss cparasitic c=5f

* gate bias wiring, loops to banks
xwire_vgpp vgpp vss cparasitic c=10f
xwire_vgpn vgpn vss cparasitic c=10f
.ends lnta
