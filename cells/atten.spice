* Switched-capacitor attenuator: sampling and feedback capacitors, autozero and ground switches
.subckt atten top vx vout p1e p1e_b en_gnd vdd vss

* sampling capacitor, top plate on vx
XCs vx top sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* feedback capacitor, three separate units so that each draws its own mismatch
XCf1 vx vout sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCf2 vx vout sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCf3 vx vout sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* autozero switch S_az
* lvt on both sides because VCM sits at 0.81 V at the low supply, where plain 1.8 V devices barely conduct
XNaz vx p1e vout vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPaz vx p1e_b vout vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58

* ground switch S_gnd, 5 V because top reaches 3.47 V
XNgnd top en_gnd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends
