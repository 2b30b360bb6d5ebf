* Toy top level for the headroom bench: drain voltages set by sources, devices on and off the signal path
.param vy=0.6

.subckt lnta in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd vss
xmatch x y vdd vss lnta_match
xcell outp g vdd vss toy_cell
vout_p outp vss 0.6
vout_n outn vss 0.6
vg g vss 0.6
.ends lnta

* Mn1 and Mp1 share y, whose level decides which of them has the least margin
.subckt lnta_match x y vdd vss
vx x vss 0.6
vy y vss {vy}
vgp gp vss 0.5
xmn1 y x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp1 y gp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ rfmode=1

* follower coupled to y, and its sink: on the path
xcouple y gf cap_cmim w=10u l=10u
rgf vdd gf 10k
vfollow follow vss 0.5
xfollow vdd gf follow vss sg13_lv_nmos w=1u l=0.13u ng=1
xsink follow x vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* a diode-connected bias device: off the path
ibias vdd bias 10u
xbias bias bias vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends lnta_match

.subckt toy_cell out g vdd vss
xmn out g vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* enable switch on a gate net: off the path
xswitch gate_net g vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
rgate vdd gate_net 10k
.ends toy_cell
