* Memoryless cubic stand-in for the core, with ideal bias and no output loops
* Each output is vcm +- gain*(x + cubic*x^3) of the input node x, so the differential output is twice that.
.param rin_ohm=50 gain=2 cubic=40

.subckt lnta_core in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vgpn vcn vcp vcm1 vbm vdd vss
rin in vss {rin_ohm}
bshape shaped vss v = {gain}*(v(in) + {cubic}*v(in)*v(in)*v(in))
bout_p dp vss v = v(vbn) + v(shaped)
bout_n dn vss v = v(vbn) - v(shaped)
rout_p dp outp 1m noisy=0
rout_n dn outn 1m noisy=0
rgate_p vgpp vss 1k noisy=0
rgate_n vgpn vss 1k noisy=0
.ends lnta_core

.subckt lnta_bias vbn vbp vcn vcp vcm1 vbm vcm vtail vdd vss
rupper vdd vcm 1k noisy=0
rlower vcm vss 1k noisy=0
rbn vcm vbn 1 noisy=0
rbp vcm vbp 1 noisy=0
rcn vcm vcn 1 noisy=0
rcp vcm vcp 1 noisy=0
rcm1 vcm vcm1 1 noisy=0
rbm vcm vbm 1 noisy=0
rtail vcm vtail 1 noisy=0
.ends lnta_bias

.subckt lnta_cmfb outp outn vgpp vgpn vbp vbn vcn vcp vcm vtail vdd vss
.ends lnta_cmfb
