* Bias for the amplifier
.subckt bias ibias vbn vdd vss

* reference diode
* same unit as the sink in amp
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58

* vbn noise filter, about 100 kOhm and 4 pF
XRf ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=100
XCf1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCf2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCf3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCf4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
