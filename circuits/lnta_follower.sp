* Source follower between y and the An bank's gates
.subckt lnta_follower y yf vdd vss

* input coupling
* The follower's gate sits at vdd, so y's DC level never reaches it. The bottom
* plate faces the gate, which keeps its substrate capacitance off y.
xcc y gf cap_cmim w=26u l=26u ; 1 pF, over 20 times the follower's input capacitance
xrg vdd gf vss rppd w=0.5u l=59u ; 30 kohm, high-pass corner near 5 MHz

* follower and its sink
xmf vdd gf yf vss sg13_lv_nmos w=48u l=0.13u ng=24 rfmode=1 ; about 2.6 mA at tt, lags about 9 deg at 1.8 GHz with the An gates on yf
* The sink is a resistor, not a transistor at vbn: a 2 mA NMOS sink put 0.13 on F at
* ss_hot and about 100 fF of drain on yf. The follower's current then follows its Vgs.
xrs yf vss vss rppd w=8u l=5u b=0 ; about 175 ohm, 2.6 mA at tt and 1.7 mA at ss_hot

.ends
