* Two-stage Miller amplifier for the track-and-hold
.subckt amp inp inn out vbn vdd vss

* input pair, 37.5 uA each
* lvt because the common mode is only 0.81 V at the low supply. Short and wide for gm1,
* which holds GBW against the 10 pF of Cc.
XM1 n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=1.3 as=10.44 ad=10.44 ps=72.58 pd=72.58
XM2 nm inn tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=1.3 as=10.44 ad=10.44 ps=72.58 pd=72.58

* mirror load, long for gain
XM3 nm nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
XM4 n1 nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58

* tail reference, 5 uA
* The tail gets its own low-overdrive reference because it has only about 0.1 V at ss_cold.
XM8 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 as=0.435 ad=0.435 ps=3.58 pd=3.58
XM10 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM11 vbt pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM9 vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* tail, 15 units of 5 uA
XM5a tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5b tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5c tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5d tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5e tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5f tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5g tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5h tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5i tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5j tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5k tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5l tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5m tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5n tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM5o tail vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* second stage, wide for gm2
XM6a out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM6b out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM6c out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM6d out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM6e out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* output sink, 10 units of 10 uA
XM7a out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM7b out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM7c out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM7d out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM7e out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM7f out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM7g out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM7h out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM7i out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM7j out vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 as=0.87 ad=0.87 ps=6.58 pd=6.58

* Miller compensation, 10 pF
* Rz is about 1.2 kOhm, above 1/gm2, so the zero sits in the left half plane.
XRz n1 nc vss sky130_fd_pr__res_high_po w=2 l=6
XCc1 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc2 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc3 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc4 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc5 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc6 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc7 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc8 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc9 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc10 nc out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* output load, 4 pF
* It narrows the noise band of the second stage and the sink, which would otherwise
* dominate at ff_hot. Phase margin pays for it.
XCl1 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCl2 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCl3 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCl4 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire load estimates
Cwn1 n1 vss 5f
Cwnm nm vss 5f
Cwtail tail vss 5f
Cwnc nc vss 5f
Cwpb pb vss 5f
Cwvbt vbt vss 5f
.ends
