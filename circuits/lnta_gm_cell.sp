* Cascoded-inverter transconductance unit with its own enable
.subckt lnta_gm_cell gn gp out en vcn vcp vdd vss units=1

* input pair
xmn dn gn vss vss sg13_lv_nmos w={6u*units} l=0.13u ng={3*units} rfmode=1 ; 0.86 mS at 100 uA, carries most of the gm
xmp dp gp vdd vdd sg13_lv_pmos w={6u*units} l=0.13u ng={3*units} rfmode=1 ; as wide as the NMOS, for 0.25 V of Vdsat at ss_hot

* cascodes
xmnc out ncg dn vss sg13_lv_nmos w={10u*units} l=0.13u ng={4*units} ; wide for a low Vdsat, even ng shares the output drain
xmpc out pcg dp vdd sg13_lv_pmos w={20u*units} l=0.13u ng={4*units} ; wide for a low Vdsat, the PMOS half of the stack is the short one

* enable inverter
xmeinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum, the pins are static
xmeinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the NMOS for a centred threshold

* NMOS cascode gate, vcn or vss
xmncn ncg en vcn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; transmission gate, vcn sits near VDD - 0.2 V
xmncp ncg enb vcn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; with xmncn passes vcn at either level
xmnoff ncg enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum, only holds the gate at vss

* PMOS cascode gate, vcp or vdd
xmpcn pcg en vcp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; with xmpcp passes vcp near vss
xmpcp pcg enb vcp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; wider, carries vcp near vss
xmpoff pcg en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum, only holds the gate at vdd

* The pass gates are kohms, so each cascode gate gets its own bypass cap
* (about 10 times its gate capacitance). Without it the gates follow the
* output at RF and the cell loses gm and output resistance above 1 GHz.
xdcn ncg vss cap_cmim w={sqrt(units*100p)} l={sqrt(units*100p)}
xdcp pcg vdd cap_cmim w={sqrt(units*200p)} l={sqrt(units*200p)}

.ends
