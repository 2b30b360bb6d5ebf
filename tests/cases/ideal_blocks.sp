* Ideal stand-ins for the core, bias and output loops, with answers known in closed form
* The parameters below are defaults; each test appends its own .param lines, and the last one wins.
.param rin_ohm=50 rin_code=-1 rin_other=100
.param gain=2 step_code=-1 step_db=0
.param balance_code=-1 balance_ratio=1 phase_code=-1 phase_tau=0
.param rout=1m offset=0 offset_code=-1 offset_other=0 settle_step=0 settle_tau=100n rsupply=1e12
.param loop_gm=0 loop_pole=1e9 loop_code=-1 loop_gm_other=0

* The code counted from the pins is a global node, because the stand-in loops have no pins.
.global code_count

.subckt lnta_core in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vgpp vgpn vcn vcp vcm1 vbm vdd vss
* the code, counted from the pins, so that benches may step it with alter or alterparam
bcount code_count vss v = (v(t0) > {vdd/2}) + (v(t1) > {vdd/2}) + (v(t2) > {vdd/2}) + (v(t3) > {vdd/2})
+ + (v(t4) > {vdd/2}) + (v(t5) > {vdd/2}) + (v(t6) > {vdd/2}) + (v(t7) > {vdd/2})

* input resistance, changed at rin_code by a noiseless conductance
rin in vss {rin_ohm}
bin in vss i = v(in)*(abs(v(code_count) - {rin_code}) < 0.5 ? {1/rin_other - 1/rin_ohm} : 0)
rsupply vdd vss {rsupply} noisy=0

* outputs: equal and opposite, scaled by the code, on the DC level of vbn (the stand-in bias holds it at vcm)
bscale scale vss v = v(code_count)/8*(abs(v(code_count) - {step_code}) < 0.5 ? {10^(step_db/20)} : 1)
bsignal_n sn vss v = -{gain}*v(scale)*(abs(v(code_count) - {balance_code}) < 0.5 ? {balance_ratio} : 1)*v(in)
bphase vss sn_late i = (v(sn) - v(sn_late))/(abs(v(code_count) - {phase_code}) < 0.5 ? {phase_tau/1p + 1m} : 1m)
cphase sn_late vss 1p

* a DC level that follows the pins with one time constant
bsettle target vss v = {settle_step}*(v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7))/(8*{vdd})
rsettle target level {settle_tau/1p} noisy=0
csettle level vss 1p

bout_p dp vss v = v(vbn) + v(level) + (abs(v(code_count) - {offset_code}) < 0.5 ? {offset_other} : {offset}) + {gain}*v(scale)*v(in)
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

* One pole after the sense drives the gate-bias port through 1 kohm, and a transconductance
* controlled by that port sinks current while it is high, so holding the port at AC ground kills the loop
.subckt lnta_cmfb outp outn vgpp vgpn vbp vbn vcn vcp vcm vtail vdd vss
esense_p ap vss outp vcm 1
rpole_p ap bp {1/(6.283185307*loop_pole*1p)} noisy=0
cpole_p bp vss 1p
edrive_p dp vss bp vss 1
rdrive_p dp vgpp 1k noisy=0
btrim_p outp vss i = v(vgpp)*(abs(v(code_count) - {loop_code}) < 0.5 ? {loop_gm_other} : {loop_gm})
esense_n an vss outn vcm 1
rpole_n an bn {1/(6.283185307*loop_pole*1p)} noisy=0
cpole_n bn vss 1p
edrive_n dn vss bn vss 1
rdrive_n dn vgpn 1k noisy=0
btrim_n outn vss i = v(vgpn)*(abs(v(code_count) - {loop_code}) < 0.5 ? {loop_gm_other} : {loop_gm})
.ends lnta_cmfb
