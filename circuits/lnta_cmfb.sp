* lnta_cmfb: output DC loops, one per output, each with a two-sided trim
.subckt lnta_cmfb outp outn vcm vtail vdd vss

* bias from vtail, one 2u finger per 10 uA
xm_bias_s  nbs vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1   ; 10 uA into shift-sink diode
xm_diode_s nbs nbs vss vss sg13_lv_nmos w=8u l=4u ng=2     ; low Vdsat, shift sinks sit near 0.2 V at ss_cold
xc_nbs nbs vss cparasitic c=5f

* outp level shift
xm_srcp  outp vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1    ; returns the 10 uA the shift takes from outp
xr_shp   outp senp vss rppd w=1u l=115u b=0                ; 30 kohm, 0.3 V shift, also the RF filter
xm_snkp  senp nbs vss vss sg13_lv_nmos w=8u l=4u ng=2 ; same as the shift-sink diode
xm_srcpr vcm vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1     ; vcm carries only the source/sink mismatch
xr_shpr  vcm refp vss rppd w=1u l=115u b=0 ; matches xr_shp, so the shift cancels
xm_snkpr refp nbs vss vss sg13_lv_nmos w=8u l=4u ng=2 ; matches xm_snkp
xc_senp senp vss cparasitic c=5f
xc_refp refp vss cparasitic c=5f

* outp error amplifier
xm_tailp tailp vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1   ; 10 uA tail
xm_inp   mirp senp tailp tailp sg13_lv_pmos w=8u l=1u ng=4 ; bulk at source for headroom at 1.08 V
xm_inpr  ctlp refp tailp tailp sg13_lv_pmos w=8u l=1u ng=4 ; matches xm_inp
xm_ldp   mirp mirp vss vss sg13_lv_nmos w=1u l=3u ng=1  ; trim-sink unit, 5 uA
xm_ldpr  ctlp mirp vss vss sg13_lv_nmos w=1u l=3u ng=1 ; mirror of xm_ldp
xr_zp    ctlp zp vss rppd w=1u l=30u b=0                   ; 8 kohm, keeps the pole with the sink gate well above crossover
xc_intp  zp vss cap_cmim w=110u l=110u                     ; 18 pF, zero near 1 MHz
xc_tailp tailp vss cparasitic c=5f
xc_mirp mirp vss cparasitic c=5f
xc_ctlp ctlp vss cparasitic c=5f

* outp trim
xm_trimp  outp vtail vdd vdd sg13_lv_pmos w=44u l=1u ng=22 ; fixed source, 220 uA
xm_sinkp  outp ctlp vss vss sg13_lv_nmos w=44u l=3u ng=44  ; 44 load units, so the standing current holds the amplifier balanced

* outn level shift
xm_srcn  outn vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; as on outp
xr_shn   outn senn vss rppd w=1u l=115u b=0 ; as on outp
xm_snkn  senn nbs vss vss sg13_lv_nmos w=8u l=4u ng=2 ; as on outp
xm_srcnr vcm vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; as on outp
xr_shnr  vcm refn vss rppd w=1u l=115u b=0 ; as on outp
xm_snknr refn nbs vss vss sg13_lv_nmos w=8u l=4u ng=2 ; as on outp
xc_senn senn vss cparasitic c=5f
xc_refn refn vss cparasitic c=5f

* outn error amplifier
xm_tailn tailn vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 10 uA tail, as on outp
xm_inn   mirn senn tailn tailn sg13_lv_pmos w=8u l=1u ng=4 ; as on outp
xm_innr  ctln refn tailn tailn sg13_lv_pmos w=8u l=1u ng=4 ; as on outp
xm_ldn   mirn mirn vss vss sg13_lv_nmos w=1u l=3u ng=1 ; as on outp
xm_ldnr  ctln mirn vss vss sg13_lv_nmos w=1u l=3u ng=1 ; as on outp
xr_zn    ctln zn vss rppd w=1u l=150u b=0                  ; 39 kohm, the An trim has a fifth of the gm
xc_intn  zn vss cap_cmim w=60u l=60u                       ; 5.4 pF, zero near 0.75 MHz
xc_tailn tailn vss cparasitic c=5f
xc_mirn mirn vss cparasitic c=5f
xc_ctln ctln vss cparasitic c=5f

* outn trim
xm_trimn  outn vtail vdd vdd sg13_lv_pmos w=8u l=1u ng=4   ; 40 uA
xm_sinkn  outn ctln vss vss sg13_lv_nmos w=8u l=3u ng=8    ; 8 load units

.ends lnta_cmfb
