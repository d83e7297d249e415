* Beyond-supply bootstrapped switch, after Aksin, Al-Shyoukh and Maloberti, Section III
.subckt bsw in out en vdd vss

* delay chain
XI1n en_b1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XI1p en_b1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XI2n en_d2 en_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XI2p en_d2 en_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XI3n en_b3 en_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XI3p en_b3 en_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* Short and wide: when en rises, the stack node of the bottom-plate NOR discharges through the channel that
* en_d4 gates, and at l = 0.5 this device let it drag en_d4 below ground for over 1 ns at 1.98 V.
XI4n en_d4 en_b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XI4p en_d4 en_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* slow delay for the p-well release and the precharge
* Weak inverters into MIM loads. The p-well stays grounded for several ns after en rises, until the top node
* has followed in, and the precharge waits in hold until the bottom plate is down. Each stage drives 72 fF:
* a long gate into a small load kicked late_a 60 mV below ground for over 1 ns at 1.98 V.
XL1n late_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL1p late_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCL1 late_b vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* The stages that take a slow ramp are thick oxide: on a slow input both devices conduct for long, and the
* gate-drain coupling of the ramp held a 1.8 V output just past the rail for over 1 ns at 1.98 V.
XL2n late_a late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL2p late_a late_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XCL2 late_a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XL3n late_c late_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL3p late_c late_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Two thick stages sharpen the edge. The ramp of late_a couples into late_c and held it 4.6 mV past the rail for
* over 1 ns at 1.98 V, which a thin gate on late_c cannot bear. Each is a little wider than the stage before it,
* so that late_e reaches the thin last stage with an edge of well under 1 ns.
XL5n late_d late_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XL5p late_d late_c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.98 pd=3.98
XL6n late_e late_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XL6p late_e late_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The last stage takes a sharp edge and is thin and strong: a thick one on a slow input let it hold en_late
* 59 mV below ground for over 1 ns through its gate-drain capacitance.
XL4n en_late late_e vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XL4p en_late late_e vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.98 pd=3.98

* gate pull-down and kick, NAND(en, en_d2): up first in hold, down last in track
* The later-falling input is on top, so the stack node is not left floating when the upper gate falls.
XG1a gate_nand en_d2 gate_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG1b gate_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG1c gate_nand en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG1d gate_nand en_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG2n gate_buf gate_nand vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG2p gate_buf gate_nand vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XG3n hold_g gate_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG3p hold_g gate_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* kick drive, two stages behind hold_g so that the gate pull-down is off before pg falls
* The slow output edge lets the top-plate PMOS feed the gate while pg falls, which limits the undershoot on g.
* Thick oxide: kick_b drives the gate of the pg pull-up stack, whose drain and source swing with the boost
* node, and the gate coupling held a 1.8 V driver 11 mV past the rail for over 1 ns at 1.98 V.
XK1n kick_b hold_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XK1p kick_b hold_g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
* Thick oxide: kick rides on pg through the kick capacitor and is pulled 50 mV below ground for several ns
* while pg settles at track start.
XK2n kick kick_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XK2p kick kick_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* p-well hold, NAND(en_d2, en_late): after the gate in hold, after the slow delay in track
* en_late falls last, so it is on top.
XW1a well_nand en_late well_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XW1b well_mid en_d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XW1c well_nand en_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XW1d well_nand en_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XW2n well_buf well_nand vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XW2p well_buf well_nand vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XW3n hold_w well_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XW3p hold_w well_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* bottom-plate hold, NOR(en, en_d4): after the p-well in hold, first in track
XB1a plate_nor en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XB1b plate_nor en_d4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XB1c plate_mid en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1d plate_nor en_d4 plate_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2n plate_buf plate_nor vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB2p plate_buf plate_nor vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3n hold_b plate_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB3p hold_b plate_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* precharge clock, NOR(en, en_late): last in hold, first in track
XP1a pre_nor en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XP1b pre_nor en_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XP1c pre_mid en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP1d pre_nor en_late pre_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2n pre_b pre_nor vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP2p pre_b pre_nor vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP3n pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP3p pre pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* clock doubler, dbl at 2 vdd in hold
* The diode-connected pair sets both nodes near vdd before the first clock edge.
XD1 vdd dblx dbl vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD2 vdd dbl dblx vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD3 vdd vdd dbl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD4 vdd vdd dblx vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCD1 dbl pre sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCD2 dblx pre_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* boost capacitor, lower plate on bb
XCB bt bb sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* bottom-plate ballast
* bb floats for a moment at track start while the switch gate takes its first charge from the boost node. This keeps the dip above -0.3 V.
XCBB bb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* precharge
XNP bt dbl vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bottom plate hold and follower
XNBH bb hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNBF bb g in pw sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* gate pull-down
XNG g hold_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* top-plate PMOS and level shifter
XMP g pg bt bt sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
* Long and weak: the pull-up stack holds pg at bt in hold, and this device only keeps it there. At l = 1 it
* lifted pg back from the kick before the gate had risen, and the switch stayed off at ss_cold, 1.62 V.
XMLS pg g bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNPG pg g in pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pg pull-up at hold entry
* The boost node drops by the input when the bottom plate is grounded, and pg must follow it closely to keep its
* drains in the boost n-well reverse biased. This stack is strong but is cut by kick_b before the turn-on kick.
XLH1 pg g lift bt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLH2 lift kick_b bt bt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* turn-on kick
* pg falls with kick at track start, so the top-plate PMOS turns on at any input.
XCK pg kick sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* main switch
XMS out g in pw sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58

* p-well hold and ties
XNWH pw hold_w vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XTI in gtie pw pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTO out gtie pw pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* tie gate, pulled up weakly from the boost node
XTP gtie pg bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Pulled down by hold_g as well, so the ties open before the p-well is grounded.
XTN gtie hold_w vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTG gtie hold_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* stack node ballast
* Inner nodes of the gate stacks float once both devices are off, and a falling gate kicks them past the rail.
* 30 fF keeps every 1.8 V device inside 1.98 V at the high supply.
XCgate_mid gate_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCwell_mid well_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCplate_mid plate_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCpre_mid pre_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* well junctions, deep n-well on in, estimated areas in um^2 and um
XDPW pw in bsw_pw2dn area=200 perim=56
XDDN vss in bsw_ps2dn area=600 perim=100

* wire loads, estimates
Cw01 en_b1 vss 5f
Cw02 en_d2 vss 5f
Cw03 en_b3 vss 5f
Cw04 en_d4 vss 5f
Cw05 late_b vss 5f
Cw06 late_a vss 5f
Cw07 en_late vss 5f
Cw08 late_c vss 5f
Cw08d late_d vss 5f
Cw08e late_e vss 5f
Cw09 gate_nand vss 5f
Cw10 gate_mid vss 5f
Cw11 gate_buf vss 5f
Cw12 hold_g vss 5f
Cw13 kick_b vss 5f
Cw14 kick vss 5f
Cw15 lift vss 5f
Cw16 well_nand vss 5f
Cw17 well_mid vss 5f
Cw18 well_buf vss 5f
Cw19 hold_w vss 5f
Cw20 plate_nor vss 5f
Cw21 plate_mid vss 5f
Cw22 plate_buf vss 5f
Cw23 hold_b vss 5f
Cw24 pre_nor vss 5f
Cw25 pre_mid vss 5f
Cw26 pre_b vss 5f
Cw27 pre vss 5f
Cw28 dbl vss 5f
Cw29 dblx vss 5f
Cw30 bt vss 5f
Cw31 bb vss 5f
Cw32 g vss 5f
Cw33 pg vss 5f
Cw34 pw vss 5f
Cw35 gtie vss 5f
.ends

* Well junction cards
* These are the kit's pw2dn and ps2dn cards with rs left out. The kit writes rs as 900e-12, which at an area of
* a few hundred um^2 becomes picoohms, and ngspice then stalls whenever the p-well sits at zero bias (all of track).
.subckt bsw_pw2dn a c
+ area=1 perim=1
Dbsw_pw2dn a c bsw_pw2dn_junction area = {area} pj = {perim}
.model bsw_pw2dn_junction d 
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ eg = 1.17
+ xti = 3.0
+ tref = 30
.ends

.subckt bsw_ps2dn a c
+ area=1 perim=1
Dbsw_ps2dn a c bsw_ps2dn_junction area = {area} pj = {perim}
.model bsw_ps2dn_junction d 
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_dnw_sub_cj*1e-12}
+ mj = 0.49
+ pb = 0.5348
+ cjsw = {8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw = 0.20024
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 6.1049e-017
+ jsw = 8.1115e-016
+ n = 1.0791
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv = 0.00106
+ eg = 1.17
+ xti = 1.0
+ tref = 30
.ends
