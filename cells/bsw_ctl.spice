* Timing logic of the bootstrapped switch
.subckt bsw_ctl en ck pre pre_b hold_b hold_g hold_w kick_b vdd vss

* delay chain
XI1n en_b1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XI1p en_b1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* The next two stages are twice as wide as the first, for the gates of the logic below.
XI2n en_d2 en_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XI2p en_d2 en_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XI3n en_b3 en_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XI3p en_b3 en_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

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
* Twice the usual width: the rise of late_a sets when the p-well is released in track, and the switch must
* be on within 20 ns at -40 C.
XL2p late_a late_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.98 pd=3.98
* Smaller than the first: late_a sits between thick stages, and its rise sets the p-well release, which
* held the switch at 6 % of its drive 20 ns after enable at ss_hot with 6 um.
XCL2 late_a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL3n late_c late_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL3p late_c late_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Two thick stages sharpen the edge. The ramp of late_a couples into late_c and held it 4.6 mV past the rail for
* over 1 ns at 1.98 V, which a thin gate on late_c cannot bear. Each is a little wider than the stage before it,
* so that late_e reaches the last stage with a sharper edge.
XL5n late_d late_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XL5p late_d late_c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.98 pd=3.98
XL6n late_e late_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XL6p late_e late_d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The last stage and every gate on en_late are thick. The late_d ramp still held late_e and en_late just past
* the rails for over 1 ns.
XL4n en_late late_e vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XL4p en_late late_e vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* gate pull-down and kick, NAND(en, en_d2): up first in hold, down last in track
* The later-falling input is on top, so the stack node is not left floating when the upper gate falls.
XG1a gate_nand en_d2 gate_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG1b gate_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG1c gate_nand en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XG1d gate_nand en_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Wider for the thick stage behind it.
XG2n gate_buf gate_nand vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XG2p gate_buf gate_nand vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Thick, like the drivers of hold_w and hold_b: the load is a 5 V gate whose drain follows the input, and a
* falling input dragged the thin driver's output below ground for over 1 ns. The pull-up is wide, so that hold_g
* still leads hold_w and hold_b at hold entry, and the pull-down is wide, because hold_g must be down before
* the turn-on kick.
XG3n hold_g gate_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XG3p hold_g gate_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* kick_b, NOR(not en, hold_g): down as soon as en falls, up only once the gate pull-down is off
* At hold entry the rising kick lifts pg before the gate falls, so the top-plate PMOS is off first. With
* the kick after the gate, the falling gate coupled pg and lift 0.4 V below the p-well at ss_cold.
* Thick oxide: kick_b drives the gate of the pg pull-up stack, whose drain and source swing with the boost
* node, and the gate coupling held a 1.8 V driver 11 mV past the rail for over 1 ns at 1.98 V.
* Wide and thin: the NOR's gates, whose drains swing with kick_b, held a 1 um inverter's output 0.1 mV
* below ground for over 1 ns. A thick inverter held kick_b back at hold entry until after the gate fell.
* 3 um still left 0.06 mV for over 1 ns at ss_hot, when kick_b rises 0.1 V past the rail as pg and the
* bottom plate follow the input after turn-on.
XKinv en_fast_b en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XKinp en_fast_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XK1a kick_b en_fast_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XK1b kick_b hold_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XK1c kick_mid hold_g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XK1d kick_b en_fast_b kick_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* p-well hold, NAND(en_d2, en_late): after the gate in hold, after the slow delay in track
* en_late falls last, so it is on top. The NAND and its buffer are thick, because the rising en_d2 kicked
* well_nand past the rail for over 1 ns. The pull-ups are wide, so that hold_w still rises with hold_b.
XW1a well_nand en_late well_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XW1b well_mid en_d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XW1c well_nand en_d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XW1d well_nand en_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XW2n well_buf well_nand vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XW2p well_buf well_nand vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XW3n hold_w well_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XW3p hold_w well_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58

* bottom-plate hold, NAND(en_b1, en_b3): with the p-well in hold, first in track
* The bottom plate floats from hold_g to hold_b, so hold_b comes up as early as hold_w and no later.
* The late tap meets thin gates only, and the output is loaded by the large thick stage. A NOR of en and a thick
* fourth tap had the drains of that tap's wide devices on its small output, and their falling gates coupled it
* 0.17 V below ground at every hold entry, 2.15 V across the thin stage behind it at 1.98 V.
* Narrow: a 4 um stack pulled plate_buf down so fast that the gate-drain capacitance of the thick stage took
* hold_b 0.29 V below ground at ss_cold. en_b3 falls last in track, so it is on top.
XB1a plate_buf en_b3 plate_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB1b plate_mid en_b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB1c plate_buf en_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1d plate_buf en_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3n hold_b plate_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XB3p hold_b plate_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58

* local copy of ck
* At hold entry pre_low discharges through the channel gated by ck and drags that gate below ground for over
* 1 ns. The copy keeps that kick off p1 and p2, which fan out to thin logic in cgen, so every device on it and
* on ck itself is thick.
XC1n ck_b ck vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XC1p ck_b ck vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XC2n ck_d ck_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XC2p ck_d ck_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* precharge clock, NOR(en, en_late, ck): last in hold, first in track
* ck is the phase in which this switch is normally on, so the doubler is clocked every period even while
* the switch is not selected, and at power-up while the enables are held low. The pull-up stack is thick
* oxide: at track start its inner nodes float at vdd and the rising inputs kicked them 65 mV past the rail
* for several ns against the grounded output.
XP1a pre_nor en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XP1b pre_nor en_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP1e pre_nor ck_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP1c pre_mid en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP1d pre_low en_late pre_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP1f pre_nor ck_d pre_low vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Thick: pre and pre_b drive the doubler capacitors, and the doubler nodes held them just past the rails for
* over 1 ns.
XP2n pre_b pre_nor vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XP2p pre_b pre_nor vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XP3n pre pre_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XP3p pre pre_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* stack node ballast
* Inner nodes of the gate stacks float once both devices are off, and a falling gate kicks them past the rail.
* 30 fF keeps every 1.8 V device inside 1.98 V at the high supply.
XCgate_mid gate_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCwell_mid well_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCpre_mid pre_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCpre_low pre_low vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* wire loads, estimates
Cw01 en_b1 vss 5f
Cw02 en_d2 vss 5f
Cw03 en_b3 vss 5f
Cw05 late_b vss 5f
Cw06 late_a vss 5f
Cw07 en_late vss 5f
Cw08 late_c vss 5f
Cw08d late_d vss 5f
Cw08e late_e vss 5f
Cw09 gate_nand vss 5f
Cw10 gate_mid vss 5f
Cw11 gate_buf vss 5f
Cw16 well_nand vss 5f
Cw17 well_mid vss 5f
Cw18 well_buf vss 5f
Cw21 plate_mid vss 5f
Cw22 plate_buf vss 5f
Cw24 pre_nor vss 5f
Cw25 pre_mid vss 5f
Cw25l pre_low vss 5f
Cw26 pre_b vss 5f
Cw27 kick_mid vss 5f
Cw27e en_fast_b vss 5f
.ends
