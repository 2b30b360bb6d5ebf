* Source follower between y and the An bank's gates
.subckt lnta_follower y yf vbn vdd vss

* input coupling
* The follower's gate sits at vdd, so y's DC level never reaches it. The bottom
* plate faces the gate, which keeps its substrate capacitance off y.
xcc y gf cap_cmim w=26u l=26u ; 1 pF, over 20 times the follower's input capacitance
xrg vdd gf vss rppd w=0.5u l=59u ; 30 kohm, high-pass corner near 5 MHz

* follower and its sink
xmf vdd gf yf vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1 ; lags about 10 deg at 1.8 GHz with the An gates on yf
xms yf vbn vss vss sg13_lv_nmos w=120u l=0.13u ng=60 ; twenty unit input devices, about 2 mA from the unit bias

.ends
