* Bootstrapped switch: drawn core, timing logic and the well junctions
.subckt bsw in out en ck vdd vss

Xctl en ck pre pre_b hold_b hold_g hold_w kick_b vdd vss bsw_ctl
Xcore in out pw bt pre pre_b hold_b hold_g hold_w kick_b vdd vss bsw_core

* well junctions
* Magic extracts the wells as nets without their diodes, so the kit's diodes sit here at the drawn areas
* (um^2 and um): the p-well over the deep n-well on in, the deep n-well over the substrate, and the n-well on
* bt. The p-well and n-well junctions are the kit's noresistor cards, with the corner multipliers of
* devices/wells.spice.
DPW pw in sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=897.50 pj=129.70
XDDN vss in sky130_fd_pr__model__parasitic__diode_ps2dn area=1035.33 perim=137.94
DNW vss bt sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=272.70 pj=67.64

* Magic also extracts each of these wells as a fixed capacitance to the layer below, 0.12 fF/um^2 of well
* area. The diodes above carry the junction capacitance with its bias, so the extracted share is taken out
* again here.
Cwell_pw pw in -107.70f
Cwell_dnw in vss -124.24f
Cwell_bt bt vss -32.72f

* wiring between logic and core, estimates
Cw_pre pre vss 5f
Cw_hold_b hold_b vss 5f
Cw_hold_g hold_g vss 5f
Cw_hold_w hold_w vss 5f
Cw_kick_b kick_b vss 5f
.ends
