* Goosteer startup: ready time after a 100 us supply ramp from 0 V
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/lnta_netlist.sp

* The DC value serves the operating point at full supply, the ramp the transient.
vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd} 120u {vdd})
vsource emf 0 dc 0
xsource emf port pad 0 source_network
xdut pad outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 lnta
xloadp outp 0 output_load
xloadn outn 0 output_load

* Code 8, the pins rising with the supply through 1 kohm
rpin0 vdd t0 1k
rpin1 vdd t1 1k
rpin2 vdd t2 1k
rpin3 vdd t3 1k
rpin4 vdd t4 1k
rpin5 vdd t5 1k
rpin6 vdd t6 1k
rpin7 vdd t7 1k

* Leakage on the reference's NMOS gate, 250 kohm. Without it the core leaves its zero-current
* state by itself in simulation, so the start-up circuit would never be exercised.
xbleed xdut.xbias.vng 0 0 rppd w=0.5u l=480u b=0

* The working state comes from the operating point at full supply, and the reference must also
* lie in its design range (30 to 150 uA a branch), so a core that stays dead through the ramp
* can never pass by agreeing with its own end value. vbm must also settle within 10 mV of its
* operating point, which holds the matching stage's current within about 7%, so a stage left
* off by its servo fails while the reference and the outputs look normal.
.control
op
let rcore = v(xdut.xbias.core_source)/@n.xdut.xbias.xmcn2.nsg13_lv_nmos[ids]
let iref_op = @n.xdut.xbias.xmcn2.nsg13_lv_nmos[ids]
let vcm_op = v(xdut.vcm)
let vbm_op = v(xdut.vbm)
save vdd outp outn xdut.vcm xdut.vbm xdut.xbias.core_source
* A 10 ns step, since at 20 ns ngspice stopped at ss_cold 89 us into the ramp with timestep too small.
tran 10n 120u 0 10n uic
let iref = v(xdut.xbias.core_source)/op1.rcore
let last = length(time) - 1
let iref_ua = 1e6*iref[last]
let iref_op_ua = 1e6*op1.iref_op
let vbm_error_mv = 1000*(v(xdut.vbm)[last] - op1.vbm_op)
let offset_p_mv = 1000*(v(outp)[last] - v(xdut.vcm)[last])
let offset_n_mv = 1000*(v(outn)[last] - v(xdut.vcm)[last])
echo "iref_ua = $&iref_ua"
echo "iref_op_ua = $&iref_op_ua"
echo "offset_p_mv = $&offset_p_mv"
echo "offset_n_mv = $&offset_n_mv"
echo "vbm_error_mv = $&vbm_error_mv"

let working = (iref_ua gt 30) and (iref_ua lt 150) and (abs(iref_ua - iref_op_ua) lt 0.02*iref_op_ua)
let working = working and (abs(offset_p_mv) lt 50) and (abs(offset_n_mv) lt 50) and (abs(vbm_error_mv) lt 10)
let away = (abs(iref - iref[last]) gt 0.02*iref[last]) or (abs(v(outp) - v(outp)[last]) gt 0.03) or (abs(v(outn) - v(outn)[last]) gt 0.03)
let away = away or (abs(v(xdut.vbm) - v(xdut.vbm)[last]) gt 0.01)
let last_away = vecmax(away*time)
let ready = 1e6*max(last_away - 100u, 0)
if working
  echo "ready_us = $&ready"
else
  echo "startup: the circuit did not reach its working state, so no ready time is given"
end
.endc
