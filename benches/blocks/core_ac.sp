* lnta_core AC, codes 0 to 8: gain, S11, step error, balance, NF and supply current
.include $ROOT/circuits/lnta_gm_cell.sp
.include $ROOT/circuits/lnta_match.sp
.include $ROOT/circuits/lnta_follower.sp
.include $ROOT/circuits/lnta_bank.sp
.include $ROOT/circuits/lnta_core.sp

.param code=8 iunit=100u imatch=2m

* supplies
vdd vdd 0 {vdd}
vddsig vddsig 0 {vdd}
vcm vcm 0 {vdd/2}
btemp celsius 0 v=temper

* bias stand-in: unit replicas
ibn vdd rvbn {iunit}
xrepn rvbn vdd rvbn vdd rvcn rvcp vdd 0 lnta_gm_cell units=1
xrepp rvbn rvbp vrepout vdd rvcn rvcp vdd 0 lnta_gm_cell units=1
vrepout vrepout vcm 0
bbp rvbp 0 v=max(0, min({vdd}, 0.5 + 1e5*i(vrepout)))
bcn rvcn 0 v=v(rvbn)+0.28
bcp rvcp 0 v=v(rvbp)-0.25

* bias stand-in: matching-stage replica
vrepm vdd vddrep 0
xrepm xr xr rvbm rvcm1 vddrep 0 lnta_match
bbm rvbm 0 v=max(0, min({vdd}, 0.45 + 1e4*(i(vrepm)-{imatch})))
bcm1 rvcm1 0 v=v(xr)+0.3

* Noiseless low-pass from the replicas, so that the replicas' own noise
* stays out of .noise and the bias nets are AC grounds as in lnta_bias.
rfbn rvbn vbn 1k noisy=0
rfbp rvbp vbp 1k noisy=0
rfcn rvcn vcn 1k noisy=0
rfcp rvcp vcp 1k noisy=0
rfbm rvbm vbm 1k noisy=0
rfcm1 rvcm1 vcm1 1k noisy=0
cfbn vbn 0 1
cfbp vbp 0 1
cfcn vcn 0 1
cfcp vcp 0 1
cfbm vbm 0 1
cfcm1 vcm1 0 1

* thermometer code
vt0 t0 0 {code > 0 ? vdd : 0}
vt1 t1 0 {code > 1 ? vdd : 0}
vt2 t2 0 {code > 2 ? vdd : 0}
vt3 t3 0 {code > 3 ? vdd : 0}
vt4 t4 0 {code > 4 ? vdd : 0}
vt5 t5 0 {code > 5 ? vdd : 0}
vt6 t6 0 {code > 6 ? vdd : 0}
vt7 t7 0 {code > 7 ? vdd : 0}

* source, bond wire and pad, DC-coupled
vsrc src 0 dc 0 ac 1
rs src port 50
lbond port bw 1n
rbond bw in 0.57
cpad in 0 150f

xcore in outp outn t0 t1 t2 t3 t4 t5 t6 t7 vbn vbp vbp vcn vcp vcm1 vbm vddsig 0 lnta_core

* loads, 50 ohm rppd to a 20 pF AC ground
xrlp outp lp 0 rppd w=4u l=0.5u
xclp lp 0 cap_cmim w=115.5u l=115.5u
xrln outn ln 0 rppd w=4u l=0.5u
xcln ln 0 cap_cmim w=115.5u l=115.5u

* The outputs have no DC path until lnta_cmfb is added, so a 1 H choke
* holds each one at vcm without loading it at RF.
ldcp vcm outp 1
ldcn vcm outn 1

.control
set noaskquit
let s11_worst = -1000
let gain_code = vector(9)
let imb_db = vector(9)
let imb_deg = vector(9)

* codes 0 to 8
let k = 0
while k < 9
  alterparam code = $&k
  reset
  ac lin 22 0.6e9 2.7e9
  let s11 = 20*log10(abs(2*v(port)-1))
  let s11max = vecmax(s11)
  if s11max > s11_worst
    let s11_worst = s11max
  end
  let gain = 20*log10(abs(v(outp)-v(outn))/0.5)
  let gain_code[k] = gain[12]
  let imb_db[k] = abs(20*log10(abs(v(outp)[12])/abs(v(outn)[12])))
  let dphase = 180/pi*(cph(v(outp)[12]) - cph(v(outn)[12])) - 180
  let imb_deg[k] = abs(dphase)
  if k = 8
    let gain8_min = vecmin(gain)
    let gain8_2g7 = gain[21]
    let s11_0g6 = s11[0]
    let s11_1g8 = s11[12]
    let s11_2g7 = s11[21]
    let phase8 = dphase
  end
  let g1 = gain[12]
  let ib1 = imb_db[k]
  let ip1 = imb_deg[k]
  echo "gain_code$&k = $&g1"
  echo "imbalance_db_code$&k = $&ib1"
  echo "imbalance_deg_code$&k = $&ip1"
  echo "s11_db_code$&k = $&s11max"
  let k = k + 1
end

* step error and range from code 8
let step_error = 0
let j = 1
while j < 8
  let err = abs(gain_code[j] - gain_code[8] - 20*log10(j/8))
  if err > step_error
    let step_error = err
  end
  let j = j + 1
end
let range = gain_code[8] - gain_code[1]
let g8 = gain_code[8]
let imb_db_worst = vecmax(imb_db[1,8])
let imb_deg_worst = vecmax(imb_deg[1,8])
echo "gain_db = $&gain8_min"
echo "gain_2g7_db = $&gain8_2g7"
echo "s11_code8_0g6_db = $&s11_0g6"
echo "s11_code8_1g8_db = $&s11_1g8"
echo "s11_code8_2g7_db = $&s11_2g7"
echo "phase_error_code8_deg = $&phase8"
echo "gain_1g8_db = $&g8"
echo "s11_db = $&s11_worst"
echo "step_error_db = $&step_error"
echo "range_db = $&range"
echo "imbalance_db = $&imb_db_worst"
echo "imbalance_deg = $&imb_deg_worst"

* supply current at code 8
alterparam code = 8
reset
op
let idd_ma = -1000*i(vddsig)
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
echo "supply_ma = $&idd_ma"

* noise at code 8, loads removed, source referred to 290 K
noise v(outp,outn) vsrc lin 1 1.8e9 1.8e9 1
let total = onoise_spectrum^2
let loads = onoise_n.xrlp.nr1^2 + onoise_n.xrln.nr1^2 + onoise_r.xclp.r1^2 + onoise_r.xcln.r1^2
let source = onoise_rs^2
let source290 = source*290/$kelvin
let f = (total - loads - source + source290)/source290
let nf = 10*log10(f)
echo "nf_db = $&nf"
.endc
.end
