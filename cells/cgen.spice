* Nonoverlapping clock generator with select latches
.subckt cgen clk sel_in sel_gnd sel_ref en_in en_gnd en_ref p1e p1e_b p1 p2 vdd vss

* clock input buffer
XNckb clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPckb clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNck clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPck clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* hold end behind the rising clk, set by the long pfet and a 3 um MIM as for p1
* The ADC samples vout at the rising clk, so p2 must not fall for at least 1 ns after it. Straight from clk_b
* it fell 0.65 ns after the edge at tt. Only the falling edge of clk_hold is slow; hold still starts at once.
XNck_slow ck_slow clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPck_slow ck_slow clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCck_slow ck_slow vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Every stage after the slow node is thick. Its input ramps for a few ns and couples the output just past the
* rail for as long, which held thin pairs past 1.98 V for over 1 ns at the 1.98 V supply. A thick device gives
* about a fifth of the thin current per um, so each stage is wider than the thin one it replaced.
XNck_shaped ck_shaped ck_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPck_shaped ck_shaped ck_slow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNck_shaped_b ck_shaped_b ck_shaped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPck_shaped_b ck_shaped_b ck_shaped vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNclk_hold clk_hold ck_shaped_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPclk_hold clk_hold ck_shaped_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cross-coupled nands
* The done input falls after the clock, so it is on top and the stack node is not left floating below ground.
* The done devices are thick: the stack node and its ballast charge through them at every clock edge, and that
* channel current held hold_done and track_done just past the rails for over 1 ns.
XNtracka track_off hold_done track_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XNtrackb track_stack clk_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPtracka track_off clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPtrackb track_off hold_done vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XNholda hold_off track_done hold_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XNholdb hold_stack clk_hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* stack node ballast
* The stack nodes float once both devices are off and the falling gate kicks them about 0.19 V below
* ground, which puts 2.17 V across the upper device at 1.98 V. 30 fF holds the kick to a few tens of mV.
XCtrack_stack track_stack vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XChold_stack hold_stack vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPholda hold_off clk_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPholdb hold_off track_done vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* track phase, drives the p1e drivers and the p1 delay
* Three times the width it first had, for the 35 fF of thick gates of the first p1e stage.
XNtrack track_on track_off vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XPtrack track_on track_off vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* p1e and p1e_b drivers
* Every device from p1e_pre on is thick oxide. While vx moves at track start, S_az's channels hold p1e and
* p1e_b a few mV past the rails, and the output stages pass part of that back through their gate-drain
* capacitance, so a thin device anywhere on this chain would hold a pair across a rail for over 1 ns.
* A thick device gives about a fifth of the thin current per um at 1.62 V.

* first stage, sized for about 70 fF: the p1e gates through the transmission gate and the p1e_b pre-driver
XNp1e_pre p1e_pre track_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XPp1e_pre p1e_pre track_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58

* The always-on transmission gate stands in for the p1e_b pre-driver, so both outputs see three stages and
* cross near the same instant. Its width gives about the delay of that pre-driver.
XNtg p1e_pre vdd p1e_drive vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XPtg p1e_pre vss p1e_drive vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58

* p1e_b pre-driver, sized for the 90 fF of the p1e_b output stage
XNp1e_b_pre p1e_b_pre p1e_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XPp1e_b_pre p1e_b_pre p1e_pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58

* output stages, sized for 180 fF on p1e and 280 fF on p1e_b
* The p1e_b pull-up is wider than the usual ratio to line its rise up with the fall of p1e.
XNp1e p1e p1e_drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPp1e p1e p1e_drive vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58
XNp1e_b p1e_b p1e_b_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPp1e_b p1e_b p1e_b_pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 as=13.92 ad=13.92 ps=96.58 pd=96.58

* p1 after p1e, set by the long pfet and a 3.4 um MIM
* Only the device that ends the phase is long, so the gap comes from one slow edge
* and the other edge stays fast. Three inverters restore the slow ramp. The MIM grew from 3 um when the p1e
* chain became thick and a stage longer, which had cut the gap to 1.3 ns at ff_hot.
XNp1_slow p1_slow track_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPp1_slow p1_slow track_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCp1_slow p1_slow vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
* thick from the slow node on, p1 included, as in the clk_hold chain
XNp1_shaped p1_shaped p1_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPp1_shaped p1_shaped p1_slow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNp1_shaped_b p1_shaped_b p1_shaped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPp1_shaped_b p1_shaped_b p1_shaped vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNp1 p1 p1_shaped_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XPp1 p1 p1_shaped_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58
* The p1_b inverter is thick too: the first transfer to ready at power-up runs through the pass gate on p1 and
* lifts p1 for over 1 ns.
XNp1_b p1_b p1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPp1_b p1_b p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* track to hold gap, set by the long nfet and a 9 um MIM
XNtrack_slow track_slow p1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPtrack_slow track_slow p1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCtrack_slow track_slow vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* thick from the slow node on, as in the clk_hold chain
XNtrack_shaped track_shaped track_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPtrack_shaped track_shaped track_slow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNtrack_shaped_b track_shaped_b track_shaped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPtrack_shaped_b track_shaped_b track_shaped vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNtrack_done track_done track_shaped_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPtrack_done track_done track_shaped_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* hold phase
XNp2 p2 hold_off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPp2 p2 hold_off vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 as=0.493 ad=0.493 ps=3.98 pd=3.98
XNp2_b p2_b p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPp2_b p2_b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* hold to track gap, set by the long nfet and an 8.5 um MIM
XNhold_slow hold_slow p2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPhold_slow hold_slow p2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XChold_slow hold_slow vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* thick from the slow node on, as in the clk_hold chain
XNhold_shaped hold_shaped hold_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPhold_shaped hold_shaped hold_slow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNhold_shaped_b hold_shaped_b hold_shaped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPhold_shaped_b hold_shaped_b hold_shaped vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNhold_done hold_done hold_shaped_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPhold_done hold_done hold_shaped_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* power-up hold-off
* The enables stay low until a p2 has charged the step capacitor and the next p1 has passed its charge on
* to ready. The precharge of both switches is clocked from p1 and p2 meanwhile, so the first turn-on finds
* the boost capacitors charged. One transfer takes ready to about 0.6 vdd, and ready keeps its charge for
* as long as the supply is up.
* Thick from ready_step to ready_b: both float at vdd through every track phase, and the rising p1 kicks them
* about 4 mV past the rail through the pass gate.
* The step charge runs through the channel that step_b gates. It kicked p2_b past the rail for over 1 ns when
* p2_b drove that gate, so step_b has its own thick inverter from p2.
XNstep_gate step_b p2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPstep_gate step_b p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPstep ready_step step_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCstep ready_step vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XNpass ready_step p1 ready vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPpass ready_step transfer_b ready vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The PMOS of the pass gate has its own thick inverter from p1. The first transfer drags its gate below ground
* for over 1 ns, and p1_b drives thin gates.
XNtransfer transfer_b p1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPtransfer transfer_b p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCready ready vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Low threshold, well under the 0.6 vdd of the first transfer, so the NMOS is wide.
XNready_b ready_b ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPready_b ready_b ready vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* ready ramps up over a few ns at the first transfer and lifts ready_b past the rail, and the slow fall of
* ready_b then drags the next node below ground. Three thick stages sharpen the edge before the thin gates.
XNready_early ready_early ready_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPready_early ready_early ready_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNready_early_b ready_early_b ready_early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPready_early_b ready_early_b ready_early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNready_ok ready_ok ready_early_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XPready_ok ready_ok ready_early_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* p2 for the reference enable, held low until ready
* p2 falls every period, so it is on top.
XNp2r_a p2r_b p2 p2r_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNp2r_b p2r_mid ready_ok vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPp2r_a p2r_b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPp2r_b p2r_b ready_ok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* select latches, open while p2 is high, minimum devices
* Each latches its select and ready, so no enable rises before the hold-off ends or in mid-phase.
* A low ready_ok sets held_b directly rather than through the clocked stack, so its first rise, which comes
* while the latch is closed, lands on a driven node. Inside the stack it kicked the floating node above the
* clocked PMOS 0.1 V past the rail, and that leaked into held_in_b for several ns.
* Each bridge ties the inner node of a keeper stack to held_b whenever the rail device of that stack is off.
* Through the supply ramp p2 is high and held low, and held_in_down had floated 0.09 V below ground until the
* first p2 fell (2.07 V across XNfck_in at ff_hot). The bridges have no clocked gate, so they never open a path
* from held_b to a rail.
* The input stage has a bridge of its own from sel_up to held_b, gated by held. It ties sel_up to held_b
* while held_b is high, which is the only state in which sel_up can float at the rail (sel high, ready_ok low,
* so the whole hold-off with sel_in high). Without it the first fall of p2 kicked sel_in_up 0.18 V past the
* rail, and its leak through XPck_in held held_in_b past the rail for 31 ns at ff_hot. With held_b low the
* node floats a threshold above ground, where a kick does no harm.

* input select
XPd_in sel_in_up sel_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPck_in held_in_b p2_b sel_in_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPbridge_sel_in sel_in_up held_in held_in_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNck_in held_in_b p2 sel_in_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNd_in sel_in_down sel_in sel_in_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNr_in sel_in_low ready_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPr_in held_in_b ready_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XNhq_in held_in held_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPhq_in held_in held_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPfq_in held_in_up held_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPfck_in held_in_b p2 held_in_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XNfck_in held_in_b p2_b held_in_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNfq_in held_in_down held_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPbridge_in held_in_down held_in held_in_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNbridge_in held_in_up held_in held_in_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* ground select
XPd_gnd sel_gnd_up sel_gnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPck_gnd held_gnd_b p2_b sel_gnd_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPbridge_sel_gnd sel_gnd_up held_gnd held_gnd_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNck_gnd held_gnd_b p2 sel_gnd_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNd_gnd sel_gnd_down sel_gnd sel_gnd_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNr_gnd sel_gnd_low ready_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPr_gnd held_gnd_b ready_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XNhq_gnd held_gnd held_gnd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPhq_gnd held_gnd held_gnd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPfq_gnd held_gnd_up held_gnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPfck_gnd held_gnd_b p2 held_gnd_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XNfck_gnd held_gnd_b p2_b held_gnd_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNfq_gnd held_gnd_down held_gnd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPbridge_gnd held_gnd_down held_gnd held_gnd_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNbridge_gnd held_gnd_up held_gnd held_gnd_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* reference select
XPd_ref sel_ref_up sel_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPck_ref held_ref_b p2_b sel_ref_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPbridge_sel_ref sel_ref_up held_ref held_ref_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNck_ref held_ref_b p2 sel_ref_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNd_ref sel_ref_down sel_ref sel_ref_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNr_ref sel_ref_low ready_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPr_ref held_ref_b ready_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XNhq_ref held_ref held_ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPhq_ref held_ref held_ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPfq_ref held_ref_up held_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XPfck_ref held_ref_b p2 held_ref_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XNfck_ref held_ref_b p2_b held_ref_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNfq_ref held_ref_down held_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPbridge_ref held_ref_down held_ref held_ref_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNbridge_ref held_ref_up held_ref held_ref_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* latched selects, buffered for the enables
* Each edge of p1_b or p2r_b kicks the stack node of an enable NOR, and through the gate of the device beside
* it the latch node that feeds it. The latch holds that node through two weak devices in series, so the kick
* lasted over 1 ns there. A static inverter recovers from it within a fraction of a ns.
XNpick_in pick_in_b held_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPpick_in pick_in_b held_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNpick_gnd pick_gnd_b held_gnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPpick_gnd pick_gnd_b held_gnd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNpick_ref pick_ref_b held_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPpick_ref pick_ref_b held_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* enables, sized for 40 fF each
* Each stack node has a bridge to its enable, gated by the pick input, so it sits on the enable whenever the
* pick input alone sets that enable. Through the hold-off en_in_stack and en_gnd_stack had floated near vdd.
* The first fall of p1_b then drained them through the p1_b devices with a slow tail that held p1_b 0.06 mV
* below ground for 17 ns at ff_hot.
XNen_ina en_in p1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNen_inb en_in pick_in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPen_ina en_in p1_b en_in_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPen_inb en_in_stack pick_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNbridge_en_in en_in_stack pick_in_b en_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Thick, because en_gnd drives the 5 V gate of S_gnd, whose drain on top drags it below ground for over 1 ns
* while top moves. Widths scaled for the thick devices.
XNen_gnda en_gnd p1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XNen_gndb en_gnd pick_gnd_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XPen_gnda en_gnd p1_b en_gnd_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPen_gndb en_gnd_stack pick_gnd_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XNbridge_en_gnd en_gnd_stack pick_gnd_b en_gnd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* held_ref can change only while p2 is high, so p2 or held_ref equals p2 or (p1 and held_ref)
* outside the gaps and keeps en_ref high across them in a reference sample.
XNen_refa en_ref p2r_b en_ref_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNen_refb en_ref_stack pick_ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPbridge_en_ref en_ref_stack pick_ref_b en_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPen_refa en_ref p2r_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPen_refb en_ref pick_ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire estimates, 5 fF on every net between gates
Cclk_b clk_b vss 5f
Cclk_buf clk_buf vss 5f
Ctrack_off track_off vss 5f
Chold_off hold_off vss 5f
Ctrack_on track_on vss 5f
Cp1e_pre p1e_pre vss 5f
Cp1e_b_pre p1e_b_pre vss 5f
Cp1e_drive p1e_drive vss 5f
Cp1_slow p1_slow vss 5f
Cp1_shaped p1_shaped vss 5f
Cp1_shaped_b p1_shaped_b vss 5f
Cp1 p1 vss 5f
Cp1_b p1_b vss 5f
Ctrack_slow track_slow vss 5f
Ctrack_shaped track_shaped vss 5f
Ctrack_shaped_b track_shaped_b vss 5f
Ctrack_done track_done vss 5f
Cp2 p2 vss 5f
Cp2_b p2_b vss 5f
Chold_slow hold_slow vss 5f
Chold_shaped hold_shaped vss 5f
Chold_shaped_b hold_shaped_b vss 5f
Chold_done hold_done vss 5f
Cck_slow ck_slow vss 5f
Cck_shaped ck_shaped vss 5f
Cck_shaped_b ck_shaped_b vss 5f
Cclk_hold clk_hold vss 5f
Cheld_in_b held_in_b vss 5f
Cheld_in held_in vss 5f
Cheld_gnd_b held_gnd_b vss 5f
Cheld_gnd held_gnd vss 5f
Cheld_ref_b held_ref_b vss 5f
Cheld_ref held_ref vss 5f
Cpick_in_b pick_in_b vss 5f
Cpick_gnd_b pick_gnd_b vss 5f
Cpick_ref_b pick_ref_b vss 5f
Cready_b ready_b vss 5f
Ctransfer_b transfer_b vss 5f
Cstep_b step_b vss 5f
Cready_early ready_early vss 5f
Cready_early_b ready_early_b vss 5f
Cready_ok ready_ok vss 5f
Cp2r_b p2r_b vss 5f
Cp2r_mid p2r_mid vss 5f
.ends
