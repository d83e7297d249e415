* Track-and-hold macro, upper level
.subckt track_hold vin vref vcm ibias clk sel_in sel_gnd sel_ref vout vdd vss

Xcgen clk sel_in sel_gnd sel_ref en_in en_gnd en_ref p1e p1e_b p1 p2 vdd vss cgen
* input filter
* Slows input edges to a few ns at the switch, so that the p-well and the boost-well nodes of the switch
* follow a full-scale 1 ns step from a low source impedance without forward-biasing a junction.
XRin vin vin_filt vss sky130_fd_pr__res_high_po w=1 l=6
XCin vin_filt vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

Xin vin_filt top en_in p1 vdd vss bsw
Xref vref top en_ref p2 vdd vss bsw
Xatten top vx vout vcm p1e p1e_b p1 en_gnd pw_az vdd vss atten
Xatten_well pw_az vdd atten_well
Xamp vcm vx vout vbn vdd vss amp
Xbias ibias vbn vdd vss bias

* wiring between blocks, estimates
Cw_top top vss 20f
Cw_vx vx vss 20f
Cw_vout vout vss 20f
Cw_vbn vbn vss 20f
Cw_en_in en_in vss 20f
Cw_en_gnd en_gnd vss 20f
Cw_en_ref en_ref vss 20f
Cw_p1e p1e vss 20f
Cw_p1e_b p1e_b vss 20f
Cw_p1 p1 vss 20f
Cw_p2 p2 vss 20f
.ends
