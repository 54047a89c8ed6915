* timing detector: lattice, coupling, comparators and arming logic
.subckt detector vdd vss inp inn eq eqb thr vcm pd out armed ib_tcomp ib_acomp
xlattice inp inn lat_p lat_n vss rc_lattice
xcouple vdd vss lat_p lat_n cmp_p cmp_n vcm eq eqb inp inn ac_couple
xtcomp vdd vss cmp_p cmp_n tim ib_tcomp pd tcomp
xacomp vdd vss cmp_p cmp_n thr vcm arm ib_acomp pd acomp
xgate vdd vss arm tim eq out armed arm_gate

* wire loads between the blocks, at 0.1 fF/um of 0.3 um metal2: lattice (58 x 40 um) and coupling
* (68 x 64 um) side by side, the two comparators (tcomp 51 x 90 um, acomp 40 x 50 um) stacked beside
* the coupling, and the arming gate beside them
cw_lat_p lat_p vss 4f
cw_lat_n lat_n vss 4f
cw_cmp_p cmp_p vss 11f
cw_cmp_n cmp_n vss 11f
cw_tim tim vss 4f
cw_arm arm vss 4f
.ends
