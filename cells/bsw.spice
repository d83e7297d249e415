* Bootstrapped switch: drawn core, timing logic and the well junctions
.subckt bsw in out en ck vdd vss

Xctl en ck pre pre_b hold_b hold_g hold_w kick_b vdd vss bsw_ctl
Xcore in out pw pre pre_b hold_b hold_g hold_w kick_b vdd vss bsw_core

* well junctions
* Magic extracts the p-well and deep n-well as nets without their diodes, so the kit's diodes sit here at
* the drawn areas (um^2 and um). The deep n-well is tied to in.
* The p-well junction is the kit's pw2dn_noresistor card, with the corner multipliers of devices/pw2dn.spice.
DPW pw in sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=624.02 pj=102.38
XDDN vss in sky130_fd_pr__model__parasitic__diode_ps2dn area=733.72 perim=110.62

* wiring between logic and core, estimates
Cw_pre pre vss 5f
Cw_hold_b hold_b vss 5f
Cw_hold_g hold_g vss 5f
Cw_hold_w hold_w vss 5f
Cw_kick_b kick_b vss 5f
.ends
