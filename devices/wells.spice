* Well junctions on the kit's noresistor cards
* The kit's pw2dn and ps2nw cards carry rs = 900e-12, a few picoohms at the drawn areas, and ngspice stops with
* a time step too small on them whenever the anode is not ground. The kit's own noresistor cards are the same
* junctions without rs. They scale their capacitance by corner multipliers that only the kit's per-corner
* ngspice files define, so they are taken here from the corner parameters that the combined models use.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj / 0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {sw_nw_pw_cj / 9.155e-5}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {sw_func_nw_pw_cj}

* p-well of S_az in atten over its deep n-well on vdd, estimated area (um^2) and perimeter (um)
* The sign-off writes every kit device of a listed cell as a subcircuit instance, which this bare diode is
* not, so it sits here and each instance of atten places it on its pw_az port.
.subckt atten_well pw vdd
D1 pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=150 pj=60
.ends
