* Constant-gm bias with start-up, unit and matching-stage replicas
.subckt lnta_bias vbn vbp vcn vcp vcm1 vbm vcm vtail vdd vss

* constant-gm core, 66.7 uA a branch
xmcp1 vng vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=4      ; long L for mirror accuracy at 1.08 V headroom
xmcp2 vpg vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=4      ; matched to xmcp1
xmcn1 vng vng vss vss sg13_lv_nmos w=4u l=0.13u ng=2   ; two unit NMOS fingers at the unit current density
xmcn2 vpg vng core_source vss sg13_lv_nmos w=32u l=0.13u ng=16 ; eight times xmcn1, for a larger drop on xrcore against mismatch
xrcore core_source vss vss rppd w=2u l=12.3u b=0       ; sets gm of xmcn1, tuned for the unit current at tt

* start-up
* The sense pull-up is gated by vcm1, which stays low while the core is dead
* and comes near vdd once it runs, so the branch then draws little. It has no
* memory, so a core that falls back at low supply is kicked again.
* The pull-down senses the master diode rather than vng, so the kick is only
* released once the mirrors carry current.
xmsup sense vcm1 vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; long and narrow to limit its current at ff_hot
xmsdn sense vn_long vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; outweighs xmsup once the mirrors carry current
xmskick vpg sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; short L for its high Vt, so it leaks least when off

* long-L NMOS mirror master, 33.3 uA
xmmp vn_long vpg vdd vdd sg13_lv_pmos w=4u l=1u ng=2        ; half a core branch
xmmn vn_long vn_long vss vss sg13_lv_nmos w=4u l=1u ng=2        ; long L for the sinks below

* vtail reference, 10 uA
xmtn vtail vn_long vss vss sg13_lv_nmos w=1.23u l=1u ng=1   ; 10 uA from the master
xmtp vtail vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1    ; the reference device mirrored by the loops

* unit replica for vbn, 100 uA
xmbp vbn vpg vdd vdd sg13_lv_pmos w=12u l=1u ng=6       ; 1.5 core branches
xmbc vbn vcn unit_drain vss sg13_lv_nmos w=10u l=0.13u ng=4    ; unit NMOS cascode
xmbn unit_drain vbn vss vss sg13_lv_nmos w=6u l=0.13u ng=3     ; unit input NMOS, diode through its cascode

* replica for vbp, the banks' PMOS gate bias
* A third of the unit with both cascodes, diode-connected through the PMOS cascode,
* so its input PMOS sits near the cells' drain voltage and not at its own Vgs.
xmsn stack_ndrain vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; a third of the unit input NMOS
xmsnc vbp vcn stack_ndrain vss sg13_lv_nmos w=3.3u l=0.13u ng=1  ; a third of the unit NMOS cascode
xmspc vbp vcp stack_pdrain vdd sg13_lv_pmos w=6.6u l=0.13u ng=2  ; a third of the unit PMOS cascode
xmsp stack_pdrain vbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; a third of the unit input PMOS

* NMOS cascode gate, 25 uA
* The foot level is I R of the core's own current and rppd, which follows the
* overdrive of the unit devices. The long diode beside it clamps the foot when fast or hot.
xmcnp vcn vpg vdd vdd sg13_lv_pmos w=3u l=1u ng=2       ; 0.375 of a core branch, a quarter unit
xmcnd vcn vcn vcn_foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; one finger of the unit cascode at the unit density
xrcn vcn_foot vss vss rppd w=0.5u l=32u b=0                ; input NMOS drain level, about 70 mV over its Vdsat at ss_hot with 100 mV left to the cascode
xmcnl vcn_foot vcn_foot vss vss sg13_lv_nmos w=2u l=1u ng=1       ; clamp

* PMOS cascode gate, 25 uA
xrcp vdd vcp_head vss rppd w=0.5u l=37u b=0                ; input PMOS drain level, about 60 mV over its Vdsat at ss_hot with 80 mV left to the cascode
xmcpl vcp_head vcp_head vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4   ; clamp
xmcpd vcp vcp vcp_head vdd sg13_lv_pmos w=5u l=0.13u ng=1    ; one finger of the unit PMOS cascode at the unit density
xmcps vcp vn_long vss vss sg13_lv_nmos w=3u l=1u ng=2       ; 0.75 master branch, a quarter unit

* y level copy, 31 uA in the stack
* The copy is Mn1 and its cascode at the stage's current density, so ycopy
* carries Mn1's DIBL at its real drain level and follows y within about 10 mV.
xmyp ycopy vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=4       ; one core branch, the stack's share and the divider's
xmyc ycopy vcm1 ycopy_drain vss sg13_lv_nmos w=1.13u l=0.13u ng=1 ; the Mn1 cascode at its density
xmyd ycopy_drain ycopy vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; Mn1 at its density, diode through the cascode
xryt ycopy vcm1_foot vss rppd w=0.5u l=21.3u b=0         ; divider top, 11 kohm
xryb vcm1_foot vss vss rppd w=0.5u l=17.4u b=0           ; divider bottom, 9 kohm

* matching-stage cascode gate, 10 uA
* vcm1 is the Mn1 cascode's Vgs above 0.45 of y, plus I R of the diode
* current on the divider, which follows the overdrive. Mn1 and its cascode
* then share what y leaves them at every corner.
xmmcp vcm1 vpg vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1      ; 0.15 core branch
xmmcd vcm1 vcm1 vcm1_foot vss sg13_lv_nmos w=0.36u l=0.13u ng=1  ; the Mn1 cascode at its current density

* matching-stage replica, Mp1 / 4
* The replica carries its target exactly and the servo holds its drain at ycopy,
* so Mp1r sits at the stage's own operating point and only its mismatch against
* Mp1 reaches the stage current. The target is long and wide, from the master.
xmrp yr vbm vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8      ; Mp1 / 4
xmrs yr vn_long vss vss sg13_lv_nmos w=48u l=1u ng=24    ; 12 master branches, about 1.8 mA in Mn1 at tt

* replica servo
* An NMOS pair compares yr with ycopy and drives vbm, the loop's dominant pole.
xmap servo_mirror yr servo_tail vss sg13_lv_nmos w=4u l=1u ng=2      ; yr side, on the diode
xman vbm ycopy servo_tail vss sg13_lv_nmos w=4u l=1u ng=2            ; ycopy side, drives vbm
xmad servo_mirror servo_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2   ; mirror diode
xmam vbm servo_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2            ; mirror output
xmat servo_tail vn_long vss vss sg13_lv_nmos w=2.4u l=1u ng=1        ; 20 uA tail from the master

* vcm divider, 0.48 VDD
xrvt vdd vcm vss rppd w=0.5u l=80u b=0               ; 41.6 kohm, 15 uA at 1.2 V
xrvb vcm vss vss rppd w=0.5u l=74u b=0               ; 38.4 kohm

* decoupling
xcbn vbn vss cap_cmim w=36u l=36u                   ; 1.9 pF against kicks from the bank gate nets
xcbp vdd vbp cap_cmim w=50u l=50u                   ; 3.8 pF, to vdd like the PMOS sources, against kicks from the bank gate nets
xccn vcn vss cap_cmim w=50u l=50u                   ; 3.8 pF, eight times the cascode gates it feeds
xccp vdd vcp cap_cmim w=50u l=50u                   ; 3.8 pF, eight times the cascode gates it feeds
xccm1 vcm1 vss cap_cmim w=36u l=36u                 ; 1.9 pF, holds the Mn1 cascode gate at RF
xcbm vdd vbm cap_cmim w=50u l=50u                   ; 3.8 pF, dominant pole of the servo
xcvcm vcm vss cap_cmim w=36u l=36u                  ; 1.9 pF, filters the divider for the loops

* wire loads
xwbn vbn vss cparasitic c=20f
xwbp vbp vss cparasitic c=20f
xwcn vcn vss cparasitic c=20f
xwcp vcp vss cparasitic c=20f
xwcm1 vcm1 vss cparasitic c=20f
xwbm vbm vss cparasitic c=20f
xwcm vcm vss cparasitic c=20f
xwtail vtail vss cparasitic c=20f
xwng vng vss cparasitic c=3f
xwpg vpg vss cparasitic c=5f
xwyr yr vss cparasitic c=3f
xwycopy ycopy vss cparasitic c=3f
xwycopyd ycopy_drain vss cparasitic c=1f
xwsense sense vss cparasitic c=2f
xwservo servo_mirror vss cparasitic c=2f
.ends
