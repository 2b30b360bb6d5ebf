* LNTA core: input coupling, matching stage and both banks
.subckt lnta_core in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vgpn vcn vcp vcm1 vbm vdd vss

* input coupling
xcin x in cap_cmim w=115.5u l=115.5u ; 20 pF, bottom plate at the pad
xrpd in vss vss rppd w=0.5u l=19.4u ; 10 kohm holds the pad at 0 V

xmatch x y vbm vcm1 vdd vss lnta_match
xfollow y yf vdd vss lnta_follower

* Ap senses x, An senses y through the follower
xap x outp t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vcn vcp vdd vss lnta_bank units=5
xan yf outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpn vcn vcp vdd vss lnta_bank units=1

* Ceq gives outp the lag of y and of the follower, less a few degrees kept
* on the side that helps the noise cancellation
xceq outp vss cap_cmim w=25.2u l=25.2u ; 0.95 pF

* wire loads
xwx x vss cparasitic c=30f
xwy y vss cparasitic c=20f
xwoutp outp vss cparasitic c=30f
xwoutn outn vss cparasitic c=30f
.ends
