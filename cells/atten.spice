* Switched-capacitor attenuator: sampling and feedback capacitors, autozero and ground switches
.subckt atten top vx vout vcm p1e p1e_b p1 en_gnd pw_az vdd vss

* sampling capacitor, top plate on vx
XCs vx top sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* feedback capacitor, three separate units so that each draws its own mismatch
XCf1 vx vout sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCf2 vx vout sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCf3 vx vout sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* autozero switch S_az
* lvt on both sides because VCM sits at 0.81 V at the low supply, where plain 1.8 V devices barely conduct
XNaz vx p1e vout pw_az sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* PMOS half as a T, its middle on vcm in hold
* A single lvt PMOS leaks tens of nA from a held output near the supply into vx at ff and 105 C. In hold the
* vout half leaks into vcm instead, and the vx half sees only the amplifier's offset. The vout half opens on p1,
* a few ns after the vx half, so that the channel charge of the vx half still goes partly to the driven vout.
XPaz vx p1e_b az_mid nw_az sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
* three times the vx half, so the pair has 1.33 times its on-resistance
XPaz_out az_mid p1_b vout nw_az sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 as=34.8 ad=34.8 ps=240.58 pd=240.58
* thick, because its gate faces vss in hold; it only carries leakage and the turn-off charge of the vout half
XNaz_mid az_mid p1e_b vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* p1_b for the vout half, thick as the p1e_b drivers in cgen
XNp1_b p1_b p1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPp1_b p1_b p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* S_az wells, on vx and vout in track and on their rails in hold
* While vx moves, the channels of S_az pull p1e and p1e_b a few mV past the rails for over 1 ns, so no thin gate
* on them may face a body on a rail in track. A body left on vout in hold would be forward-biased by the held
* output, so each well goes back to its rail when S_az opens.

* track ties
* A tie can lift its well only to one threshold below the gate, which is about where S_az turns on, so the well
* cannot pass vx or vout before S_az has pulled them together. The vout ties are lvt at S_az's own length.
* Under 1 ns input edges in track vx leads vout by up to 0.25 V at ss_hot, which forward-biased a well on vout
* alone by as much against vx, so the vx ties pull each well toward the middle. They are plain devices, because
* in hold they sit at zero gate drive on the floating vx, where an lvt tie leaked 1.5 uA at ff_hot.
* The PMOS ties are twice the NMOS for the lower mobility.
XNpw_vout pw_az p1e vout pw_az sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNpw_vx pw_az p1e vx pw_az sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPnw_vout nw_az p1e_b vout nw_az sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPnw_vx nw_az p1e_b vx nw_az sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* rail ties, thick because their gates face the rails
* Sized to put each well within 50 mV of its rail in under 1 ns, well ahead of the hold kick.
XNpw_vss pw_az p1e_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPnw_vdd nw_az p1e vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* well junctions, estimated areas in um^2 and um
* The p-well of the NMOS half sits on its own deep n-well at vdd. The models carry no card for a plain n-well on
* the substrate, so the ps2dn card stands in for the n-well of the PMOS half. The p-well junction to
* its deep n-well is placed by the level above on pw_az (atten_well in devices/pw2dn.spice).
XDdnw_az vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=380 perim=84
XDnw_az vss nw_az sky130_fd_pr__model__parasitic__diode_ps2dn area=690 perim=160

* ground switch S_gnd, 5 V because top reaches 3.47 V
XNgnd top en_gnd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* wire estimates
Cw_pw_az pw_az vss 5f
Cw_nw_az nw_az vss 5f
Cw_az_mid az_mid vss 5f
Cw_p1_b p1_b vss 5f
.ends
