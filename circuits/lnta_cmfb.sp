* lnta_cmfb: output DC loops, each driving its own bank's PMOS gate bias
.subckt lnta_cmfb outp outn vgpp vgpn vbn vcn vcp vcm vtail vdd vss

* shift sink bias
xm_shift_source shift_gate vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 10 uA, one vtail unit
xm_shift_diode shift_gate shift_gate vss vss sg13_lv_nmos w=8u l=4u ng=2 ; low Vdsat, the sinks sit near 0.2 V at ss_cold
xc_shift_gate shift_gate vss cparasitic c=5f

* reference shift, shared by both amplifiers
xm_reference_source vcm vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; vcm carries only the source/sink mismatch
xr_reference vcm reference vss rppd w=1u l=115u b=0 ; 30 kohm, 0.3 V down so the PMOS pair fits at ss_cold
xm_reference_sink reference shift_gate vss vss sg13_lv_nmos w=8u l=4u ng=2 ; matches the shift diode
xc_reference reference vss cparasitic c=5f

* start-up guess of the gate bias
* Both integrators hang from this node rather than from vdd. The amplifiers slew at only
* about 1 mV/us, so during a supply ramp the gate biases must already track a
* replica of the cell's PMOS, or the outputs would take hundreds of us to come to vcm.
* The replica is a third of the unit with both cascodes, diode-connected through the
* PMOS cascode. A bare PMOS diode sits at 0.7 V of Vsd where the cells see 0.3 V, and
* at ss_cold it guessed 0.13 V too high, which the integrators took over 100 us to slew.
xm_guess_n guess_dn vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; a third of the unit input NMOS, about 33 uA
xm_guess_nc guess vcn guess_dn vss sg13_lv_nmos w=3.3u l=0.13u ng=1 ; a third of the unit NMOS cascode
xm_guess_pc guess vcp guess_dp vdd sg13_lv_pmos w=6.6u l=0.13u ng=2 ; a third of the unit PMOS cascode
xm_guess_p guess_dp guess vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; a third of the unit input PMOS
xc_guess_dn guess_dn vss cparasitic c=2f
xc_guess_dp guess_dp vss cparasitic c=2f
xc_guess vdd guess cap_cmim w=36u l=36u ; 1.9 pF, holds the integrators' AC ground
xc_guess_wire guess vss cparasitic c=10f

* outp loop
* The trim is one lnta_gm_cell, always enabled, with its PMOS gate on the loop output.
* It keeps the loop closed at code 0 and holds the gate bias where the cells need it,
* and it follows any change to the unit because it is the unit.
xm_sense_source_p outp vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; returns the 10 uA the shift takes from outp
xr_sense_p outp sense_p vss rppd w=1u l=115u b=0 ; matches xr_reference, also the RF filter
xm_sense_sink_p sense_p shift_gate vss vss sg13_lv_nmos w=8u l=4u ng=2 ; matches the shift diode
xc_sense_p sense_p vss cparasitic c=5f
xamp_p sense_p reference vgpp vtail vdd vss lnta_cmfb_amplifier
xr_zero_p vgpp zero_p vss rppd w=0.5u l=200u b=0 ; 100 kohm, Gm R = 0.03 puts the code-1 crossover near 0.25 MHz
xc_integrate_p guess zero_p cap_cmim w=130u l=130u ; 25 pF, zero near 65 kHz
xc_filter_p vdd vgpp cap_cmim w=18u l=18u ; 0.5 pF, pole near 3 MHz keeps the amplifier's noise off the gates
xtrim_p vbn vgpp outp vdd vcn vcp vdd vss lnta_gm_cell units=1 ; always-on trim unit
xc_vgpp vgpp vss cparasitic c=10f

* outn loop
xm_sense_source_n outn vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; as on outp
xr_sense_n outn sense_n vss rppd w=1u l=115u b=0 ; as on outp
xm_sense_sink_n sense_n shift_gate vss vss sg13_lv_nmos w=8u l=4u ng=2 ; as on outp
xc_sense_n sense_n vss cparasitic c=5f
xamp_n sense_n reference vgpn vtail vdd vss lnta_cmfb_amplifier
xr_zero_n vgpn zero_n vss rppd w=0.5u l=158u b=0 ; 80 kohm, Gm R = 0.024, since 115 kohm left the An loop 55 deg in the whole circuit
xc_integrate_n guess zero_n cap_cmim w=143u l=143u ; 31 pF, zero near 65 kHz
xc_filter_n vdd vgpn cap_cmim w=18u l=18u ; 0.5 pF, as on outp
xtrim_n vbn vgpn outn vdd vcn vcp vdd vss lnta_gm_cell units=1 ; as on outp
xc_vgpn vgpn vss cparasitic c=10f
.ends lnta_cmfb

* Error amplifier, a current-mirror OTA with 1/32 output mirrors
* The output currents are about 20 nA (Gm 0.3 uS), so the integrator needs only
* 25 pF for its 2 kHz unity frequency. The pair runs in weak inversion, where the mirror
* error refers to the input as a fraction of n kT/q, about 1 mV.
.subckt lnta_cmfb_amplifier sense reference out vtail vdd vss
xm_tail tail vtail vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ; about 0.75 uA, 1/16 of a vtail unit
xm_sense sense_drain sense tail tail sg13_lv_pmos w=8u l=2u ng=4 ; weak inversion, bulk at source for headroom at 1.08 V
xm_reference reference_drain reference tail tail sg13_lv_pmos w=8u l=2u ng=4 ; matches xm_sense
xm_sense_diode sense_drain sense_drain vss vss sg13_lv_nmos w=8u l=4u ng=8 ; 32 times the sink below
xm_reference_diode reference_drain reference_drain vss vss sg13_lv_nmos w=8u l=4u ng=8 ; matches xm_sense_diode
xm_sink out sense_drain vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ; 1/32, long for output resistance
xm_turn turn reference_drain vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ; matches xm_sink
xm_turn_diode turn turn vdd vdd sg13_lv_pmos w=1u l=8u ng=1 ; PMOS turn-round
xm_source out turn vdd vdd sg13_lv_pmos w=1u l=8u ng=1 ; matches xm_turn_diode
xc_tail tail vss cparasitic c=2f
xc_sense_drain sense_drain vss cparasitic c=2f
xc_reference_drain reference_drain vss cparasitic c=2f
xc_turn turn vss cparasitic c=2f
.ends lnta_cmfb_amplifier

