* Shunt-feedback current-reuse matching stage
.subckt lnta_match x y vbm vcm1 vdd vss

* input device and cascode
xmn1 n1 x vss vss sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1 ; with Mp1 about 28 mS at 2.1 mA (AC, tt) for Rin near 50 ohm
xmn1c y vcm1 n1 vss sg13_lv_nmos w=48u l=0.13u ng=24 ; hides Mn1's Cgd from y and raises its ro, no wider because its drain adds lag at y

* current source, gate coupled to x
xmp1 y gp vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32 rfmode=1 ; kept at 0.13 um, a longer Mp1 adds more lag at y than its conductance saves
xcp gp x cap_cmim w=32u l=32u ; 1.5 pF, about 15 times Mp1's gate
xrbm vbm gp vss rppd w=0.5u l=59u ; 30 kohm

* feedback
xrf y x vss rppd w=4u l=5.8u ; 400 ohm, abs(Av) near 6 so that the follower leaves the An gates balanced against Ap

.ends
