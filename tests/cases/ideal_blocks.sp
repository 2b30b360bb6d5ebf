* Ideal stand-ins for the core, bias and output loops, with answers known in closed form
* The parameters below are defaults; each test appends its own .param lines, and the last one wins.
.param rin_ohm=50 rin_code=-1 rin_other=100
.param gain=2 step_code=-1 step_db=0
.param balance_code=-1 balance_ratio=1 phase_code=-1 phase_tau=0
.param rout=1m offset=0 settle_step=0 settle_tau=100n rsupply=1e12
.param loop_gm=0 loop_pole=1e9 loop_code=-1 loop_gm_other=0

.subckt lnta_core in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vgpn vcn vcp vcm1 vbm vdd vss
rin in vss {code == rin_code ? rin_other : rin_ohm}
rsupply vdd vss {rsupply} noisy=0

* outputs: equal and opposite, scaled by the code, on the DC level of vbn (the stand-in bias holds it at vcm)
.param scale = {code/8*(code == step_code ? 10^(step_db/20) : 1)}
.param ratio = {code == balance_code ? balance_ratio : 1}
.param tau = {code == phase_code ? phase_tau : 0}
bsignal_n sn vss v = {-gain*scale*ratio}*v(in)
rphase sn sn_late {tau/1p + 1m} noisy=0
cphase sn_late vss 1p

* a DC level that follows the pins with one time constant
bcount count vss v = {settle_step}*(v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7))/(8*{vdd})
rsettle count level {settle_tau/1p} noisy=0
csettle level vss 1p

bout_p dp vss v = v(vbn) + v(level) + {offset} + {gain*scale}*v(in)
bout_n dn vss v = v(vbn) + v(level) + v(sn_late)
rout_p dp outp {rout} noisy=0
rout_n dn outn {rout} noisy=0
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

* One pole after the sense, then a transconductance that sinks current while the output is high
.subckt lnta_cmfb outp outn vcm vtail vdd vss
.param loop_g = {code == loop_code ? loop_gm_other : loop_gm}
esense_p ap vss outp vcm 1
rpole_p ap bp {1/(6.283185307*loop_pole*1p)} noisy=0
cpole_p bp vss 1p
gtrim_p outp vss bp vss {loop_g}
esense_n an vss outn vcm 1
rpole_n an bn {1/(6.283185307*loop_pole*1p)} noisy=0
cpole_n bn vss 1p
gtrim_n outn vss bn vss {loop_g}
.ends lnta_cmfb
