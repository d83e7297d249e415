* p-well to deep n-well junctions on the kit's pw2dn_noresistor card
* The kit's pw2dn card carries rs = 900e-12, a few picoohms at the drawn areas, and ngspice stops with a time
* step too small on it whenever the anode is not ground. The kit's own noresistor card is the same junction
* without rs. It scales its capacitance by two corner multipliers that only the kit's per-corner ngspice files
* define, so they are taken here from the corner parameters that the combined models use for pw2dn.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj / 0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}

* p-well of S_az in atten over its deep n-well on vdd, estimated area (um^2) and perimeter (um)
* The sign-off writes every kit device of a listed cell as a subcircuit instance, which this bare diode is
* not, so it sits here and each instance of atten places it on its pw_az port.
.subckt atten_well pw vdd
D1 pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=150 pj=60
.ends
