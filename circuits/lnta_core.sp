* LNTA core: input coupling, matching stage and both banks
.subckt lnta_core in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vgpn vcn vcp vcm1 vbm vdd vss

* input coupling
xcin x in cap_cmim w=57.75u l=57.75u m=4 ; 20 pF, bottom plate at the pad, four plates because the kit allows 5625 um2 a MIM
xrpd in vss vss rppd w=0.5u l=19.4u ; 10 kohm holds the pad at 0 V

xmatch x y vbm vcm1 vdd vss lnta_match
xfollow y yf vdd vss lnta_follower

* Ap senses x, An senses y through the follower
xap x outp t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vcn vcp vdd vss lnta_bank units=5
xan yf outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpn vcn vcp vdd vss lnta_bank units=1

* Ceq gives outp the lag of y and of the follower, less a few degrees kept
* on the side that helps the noise cancellation
xceq outp vss cap_cmim w=22u l=22u ; 0.73 pF, set with the extracted outp wiring (about 190 fF)

.ends
