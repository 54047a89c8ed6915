* timing detector: lattice, coupling, comparators and arming logic
.subckt detector vdd vss inp inn eq eqb thr vcm pd out armed ib_tcomp ib_acomp
xlattice inp inn lat_p lat_n vss rc_lattice
xcouple vdd vss lat_p lat_n cmp_p cmp_n vcm eq eqb inp inn ac_couple
xtcomp vdd vss cmp_p cmp_n tim ib_tcomp pd tcomp
xacomp vdd vss cmp_p cmp_n thr vcm arm ib_acomp pd acomp
xgate vdd vss arm tim eq out armed arm_gate

* wire loads
cw_lat_p lat_p vss 10f
cw_lat_n lat_n vss 10f
cw_cmp_p cmp_p vss 8f
cw_cmp_n cmp_n vss 8f
cw_tim tim vss 5f
cw_arm arm vss 5f
.ends
