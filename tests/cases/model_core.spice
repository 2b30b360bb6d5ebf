* A small extracted lnta_core for the model's tests: one device of each block, its passives,
* and wiring with a floating piece of metal between x and y
.subckt lnta_core in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vgpn vcn vcp vcm1 vbm vdd vss
Xm1 xmatch_n1 x vss vss sg13_lv_nmos w=64u ng=32 l=0.13u rfmode=1
Xm2 y vcm1 xmatch_n1 vss sg13_lv_nmos w=48u ng=24 l=0.13u
Xm3 y xmatch_gp vdd vdd sg13_lv_pmos w=64u ng=32 l=0.13u rfmode=1
X4 xmatch_gp x cap_cmim l=32u w=32u
X5 xmatch_gp vbm vss rppd l=59u w=0.5u
X6 y x vss rppd l=5.8u w=4u
X7 y xfollow_gf cap_cmim l=26u w=26u
X8 xfollow_gf vdd vss rppd l=59u w=0.5u
Xm9 vdd xfollow_gf yf vss sg13_lv_nmos w=48u ng=24 l=0.13u rfmode=1
X10 yf vss vss rppd l=5u w=8u
X11 x in cap_cmim l=57.75u w=57.75u
X12 in vss vss rppd l=19.4u w=0.5u
X13 x xap_gn cap_cmim l=58.95u w=58.95u
X14 x xap_gp cap_cmim l=58.95u w=58.95u
X15 xap_gn vbn vss rppd l=59u w=0.5u
X16 xap_gp vgpp vss rppd l=59u w=0.5u
X17 yf xan_gn cap_cmim l=30.25u w=30.25u
X18 yf xan_gp cap_cmim l=30.25u w=30.25u
X19 xan_gn vbn vss rppd l=59u w=0.5u
X20 xan_gp vgpn vss rppd l=59u w=0.5u
X21 outp vss cap_cmim l=22u w=22u
Xm22 vss vss vss vss sg13_lv_nmos w=10u ng=4 l=0.13u
Xm30 xap_xcell0_dn xap_gn vss vss sg13_lv_nmos w=30u ng=15 l=0.13u rfmode=1
Xm31 outp xap_xcell0_ncg xap_xcell0_dn vss sg13_lv_nmos w=50u ng=20 l=0.13u
Xm32 xap_xcell1_dn xap_gn vss vss sg13_lv_nmos w=30u ng=15 l=0.13u rfmode=1
Xm33 xap_xcell2_dn xap_gn vss vss sg13_lv_nmos w=30u ng=15 l=0.13u rfmode=1
Xm34 xap_xcell3_dn xap_gn vss vss sg13_lv_nmos w=30u ng=15 l=0.13u rfmode=1
Xm35 xap_xcell4_dn xap_gn vss vss sg13_lv_nmos w=30u ng=15 l=0.13u rfmode=1
Xm36 xap_xcell5_dn xap_gn vss vss sg13_lv_nmos w=30u ng=15 l=0.13u rfmode=1
Xm37 xap_xcell6_dn xap_gn vss vss sg13_lv_nmos w=30u ng=15 l=0.13u rfmode=1
Xm38 xap_xcell7_dn xap_gn vss vss sg13_lv_nmos w=30u ng=15 l=0.13u rfmode=1
Xm40 xan_xcell0_dn xan_gn vss vss sg13_lv_nmos w=6u ng=3 l=0.13u rfmode=1
Xm41 xan_xcell1_dn xan_gn vss vss sg13_lv_nmos w=6u ng=3 l=0.13u rfmode=1
Xm42 xan_xcell2_dn xan_gn vss vss sg13_lv_nmos w=6u ng=3 l=0.13u rfmode=1
Xm43 xan_xcell3_dn xan_gn vss vss sg13_lv_nmos w=6u ng=3 l=0.13u rfmode=1
Xm44 xan_xcell4_dn xan_gn vss vss sg13_lv_nmos w=6u ng=3 l=0.13u rfmode=1
Xm45 xan_xcell5_dn xan_gn vss vss sg13_lv_nmos w=6u ng=3 l=0.13u rfmode=1
Xm46 xan_xcell6_dn xan_gn vss vss sg13_lv_nmos w=6u ng=3 l=0.13u rfmode=1
Xm47 xan_xcell7_dn outn xan_gn vss sg13_lv_nmos w=6u ng=3 l=0.13u rfmode=1
C1 x vss 10f
C2 x y 2f
C3 x net_9_9_9 4f
C4 net_9_9_9 y 4f
C5 xmatch_n1 y 3f
C6 xmatch_n1 vss 5f
C7 xap_xcell0_dn outp 1f
C8 xap_xcell0_dn outn 0.5f
C9 outp outn 1e-15
C10 outp vss 20f
Rfloat0 net_9_9_9 0 1e15
.ends
