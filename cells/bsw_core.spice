* Core of the beyond-supply bootstrapped switch, after Aksin, Al-Shyoukh and Maloberti, Section III
.subckt bsw_core in out pw bt pre pre_b hold_b hold_g hold_w kick_b vdd vss

* clock doubler, dbl at 2 vdd in hold
* The diode-connected pair sets both nodes near vdd before the first clock edge.
XD1 vdd dblx dbl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD2 vdd dbl dblx vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD3 vdd vdd dbl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD4 vdd vdd dblx vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Large against the 50 fF on each doubler node, so the pair starts within two periods at ss, -40 C with the
* capacitors low. At 7 um the boost capacitor still held 0.8 V at the first turn-on there, and the first two
* samples after power-up were lost.
XCD1 dbl pre sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCD2 dblx pre_b sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* boost capacitor, lower plate on bb
XCB bt bb sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* bottom-plate ballast
* bb floats for a moment at track start while the switch gate takes its first charge from the boost node, and
* at hold entry while the gate pull-down drains the boost node through the top-plate PMOS. This keeps the dip
* above -0.3 V.
XCBB bb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* precharge
* Short: with a source near 1.2 V its threshold is about 1.3 V at -40 C, and at l = 2 it put back only
* 0.17 V of the boost charge in a 500 ns hold at ss_cold.
XNP bt dbl vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bottom plate hold and follower
XNBH bb hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNBF bb g in pw sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58

* gate pull-down
XNG g hold_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* top-plate PMOS and level shifter
XMP g pg bt bt sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
* Long and weak: the pull-up stack holds pg at bt in hold, and this device only keeps it there. At l = 1 it
* lifted pg back from the kick before the gate had risen, and the switch stayed off at ss_cold, 1.62 V.
XMLS pg g bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Wide, because pg must follow the filter's fastest edge (0.74 V/ns with res and cap low) while it also moves
* the kick capacitor. At 2 um pg lagged the input by 0.6 V there, and the tie gate and the gate, which follow
* the boost node down only through devices that pg gates, rose 0.51 V and 0.31 V above it. Not wider: at turn-on
* it also lifts pg from the kick to the input, which ends the top-plate PMOS's strong drive, and at 6 um the
* gate was 5.5 % short of its drive 20 ns after enable at ss_cold.
XNPG pg g in pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pg pull-up at hold entry
* The boost node drops by the input when the bottom plate is grounded, and pg must follow it closely to keep its
* drains in the boost n-well reverse biased. This stack is strong but is cut by kick_b before the turn-on kick.
* The device gated by g sits on bt, so in track the middle node lift is held on pg by XNL and follows a falling
* input; between two off PMOS it was stranded a threshold above the boost node.
XLH1 lift g bt bt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLH2 pg kick_b lift bt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Narrow: at hold entry its channel charge kicked lift 0.4 V below the p-well when it was 1 um wide.
XNL lift g pg pw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* turn-on kick
* pg falls with kick at track start, so the top-plate PMOS turns on at any input.
XCK pg kick sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Wide pull-down: in track every input edge moves pg, and the kick capacitor drives its charge into kick,
* which must stay within 0.3 V of ground.
XK2n kick kick_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Weak pull-up: at hold entry the rising kick lifts pg through the kick capacitor, and a fast edge took pg
* 0.28 V above the boost node before the pull-up stack caught it.
XK2p kick kick_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pg pull-down to the bottom plate
* With the capacitors low the kick left pg 0.25 V above ground, and at ss, -40 C the top-plate PMOS then took
* about 40 ns to lift the gate. This takes pg on down to bb. It turns off once bb passes vdd less a threshold,
* and below that it only ties pg to bb, where XNPG holds it in track anyway.
XNPB pg kick_b bb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* main switch
XMS out g in pw sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58

* tie gate lifts
* Two small boost capacitors hold the tie gates about a threshold above their driving terminal: gi above in
* (on the bottom plate bb) and go above out. Each is precharged through a diode-connected device to vdd less
* a threshold, so a tie with a lift of vdd does not hold the p-well midway while out lags a fast edge.
XCGI gi bb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XNPI vdd vdd gi vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCGO go gob sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XNPO vdd vdd go vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNBHO gob hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNBFO gob g out pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* p-well hold and cross-coupled ties
* The tie to in is gated from out and the tie to out from in, so the p-well follows the lower terminal
* while out lags a fast input edge. Each is in series with a device gated by gtie, which is on only in
* track after the slow release; otherwise the tie would ground its terminal through the p-well hold.
XNWH pw hold_w vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XTI tin go pw pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSI in gtie tin pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XTO tout gi pw pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSO out gtie tout pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* weak ties
* Once in and out agree neither cross tie conducts, since the lifts sit under the ties' threshold at the cold
* corner, so these hold tin and tout on the p-well and give it a DC path to in and out in track. They are weak,
* so they cannot hold the p-well midway while out lags an edge, and their gate is on the boost node, so tin
* and tout stay on the p-well when gtie falls at hold entry.
XWI tin bt pw pw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XWO tout bt pw pw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* tie gate, pulled up from the boost node
XTP gtie pg bt bt sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Pulled down by hold_g as well, so the ties open before the p-well is grounded.
XTN gtie hold_w vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XTG gtie hold_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends
