* Eight-cell transconductance bank with AC-coupled gates
.subckt lnta_bank sense out t0 t1 t2 t3 t4 t5 t6 t7 vbn vgp vcn vcp vdd vss units=1

* gate coupling
xccn sense gn cap_cmim w={sqrt(units*640p+275p)} l={sqrt(units*640p+275p)} ; about 10 times 8 cells of 11 fF per unit plus wire
xccp sense gp cap_cmim w={sqrt(units*640p+275p)} l={sqrt(units*640p+275p)} ; about 10 times 8 cells of 11 fF per unit plus wire

* gate bias
xrbn vbn gn vss rppd w=0.5u l=59u ; 30 kohm, high-pass corner under 5 MHz
xrbp vgp gp vss rppd w=0.5u l=59u ; 30 kohm

* Cells are separate instances so that mismatch is drawn per cell.
xcell0 gn gp out t0 vcn vcp vdd vss lnta_gm_cell units={units}
xcell1 gn gp out t1 vcn vcp vdd vss lnta_gm_cell units={units}
xcell2 gn gp out t2 vcn vcp vdd vss lnta_gm_cell units={units}
xcell3 gn gp out t3 vcn vcp vdd vss lnta_gm_cell units={units}
xcell4 gn gp out t4 vcn vcp vdd vss lnta_gm_cell units={units}
xcell5 gn gp out t5 vcn vcp vdd vss lnta_gm_cell units={units}
xcell6 gn gp out t6 vcn vcp vdd vss lnta_gm_cell units={units}
xcell7 gn gp out t7 vcn vcp vdd vss lnta_gm_cell units={units}

.ends
