Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that is in the
design now.

Well diodes stall the transient
-------------------------------
The kit's pw2dn card carries a series resistance of 900e-12, which at an area of a few hundred square
microns becomes picoohms. With the p-well at zero bias against the deep n-well, which is the whole of track,
ngspice cut its time step to femtoseconds and never finished the run. The first cut carried local copies of
both junction cards without it. The kit's own cards were tried again with the split switch: bsw_ron at tt
stalled 11 ns after enable, when the p-well ties reached zero bias, and the first cut's switch with the kit's
cards stalled at the same point.

The kit's card was run once more, alone, from the header that the sign-off writes at tt: a 0 to 1.9 V ramp in
100 ns through 5 kOhm against 1.98 V stopped with a time step too small at 0.91 V, 1.07 V reverse-biased.
Gear integration, a larger gmin, trtol = 1, chgtol, abstol, reltol, rshunt, vntol, xmu and KLU each stopped it
within a few ns of the same point, and so did the kit's ps2dn card, which carries the same rs, once its anode
was lifted off ground. At the drawn area the rs is a few picoohms, and the current through it is lost in the
rounding of the node voltages. The kit also ships the same junction without rs, the pw2dn_noresistor card of
its ngspice models, which ran the ramp to the end and gave the same waveform as the pw2dn card with rs left out
(2e-15 V apart). Both p-well junctions now use that card as the kit ships it. Its capacitance takes two corner
multipliers that only the kit's per-corner ngspice files define, and devices/pw2dn.spice sets them from the
corner parameters of the combined models, which tests/test_well_cards.py checks against the pw2dn card. The
sign-off writes every kit device of a listed cell as a subcircuit instance, which the bare diode is not, so
atten has a port pw_az, and each instance of it places the diode there (atten_well in devices/pw2dn.spice).

Floating stack nodes in the clock generator
-------------------------------------------
The inner node of each nonoverlap NAND floats once both of its NMOS are off, and the falling gate kicked it
about 0.19 V below ground. The stress run at 1.98 V then found 2.17 V held across the upper device, above the
1.98 V limit of a 1.8 V device. A 30 fF MIM ballast on each inner node holds the kick to a few tens of
millivolts.

Open-loop gain at the swing ends
--------------------------------
The first amplifier had L = 0.5 um lvt loads with gm/gds near 20, and A0 came out near 50 dB. The input pair
and load are now 1.3 to 2 um long and the second stage 1 um.

Noise of the first amplifier
----------------------------
With Cc = 6 pF the noise row read 535 uV at ss_hot and 635 uV at ff_hot, dominated by the track-phase noise on
vx, which goes roughly as the excess noise factor times kT/Cc. Cc is now 10 pF with the input pair widened to
36/1.3 so that GBW holds, and the nulling resistor lengthened so that its zero moves into the left half-plane.

Slow edges in the clock generator
---------------------------------
The first delay stages ramped over about 7 ns, and slow edges reached the NANDs and p1e. Only the transistor
that ends a phase is now long, and three plain inverters sharpen each delayed edge.

Floating stack nodes in the switch logic
----------------------------------------
The NANDs of the bootstrapped switch had the same fault as those of the clock generator: the inner node of a
stack kicked past the rail when the upper gate fell with the lower one already off. A 30 fF ballast on each
inner node was the first fix. The input that falls later is now on top, in the switch NANDs and in the clock
generator's nonoverlap NANDs, so the inner node stays tied to ground through the lower device when the upper
one turns off.

The start of every run read as stress
-------------------------------------
From all nodes at 0, the first edge of every phase drove junctions and 1.8 V devices far past their limits for
a few ns (about 1 V of forward bias on the top-plate level shifter) while the boost and doubler nodes charged.
This is start-up, not the steady stress that the stress row bounds. measure.stress judged from 1 us on and
printed the figures of the whole run beside them, marked as not judged; tests/test_stress.py holds a peak
before and after that instant. Since the power-up hold-off came in, the first turn-on falls in the second
period, still on a boost capacitor charged from the operating point, so the steady and edge cases are judged
from 2 us on (see the entry on the drawn core). Power-up itself has its own rows.

Gate coupling from the boost node into 1.8 V drivers
----------------------------------------------------
The stress row at 1.98 V found 1.8 V devices of the switch logic held just past 1.98 V for over 1 ns: the
outputs of the slow delay chain (late_a 60 mV below ground), the kick driver (kick pulled below ground through
the kick capacitor while pg settles at track start), and kick_b. Three changes, each run with the stress bench
at tt: a ballast on the stack nodes (2.03 V), a slow chain of longer gates into larger MIM loads (2.03 V, the
worst moved to the kick driver), then thick-oxide devices for the slow-ramp stages and the kick driver and the
later-falling input on top of each NAND (1.9908 V at kick_b), then a thick-oxide kick_b driver (1.9835 V,
with en_late held 59 mV below ground by the rising late_c through the thick driver's gate-drain capacitance).
A 30 fF ballast on en_late slowed its edge and read 1.9896 V at the precharge NOR, so it was not kept. A kick
delay of two thick stages before kick_b was run alone for the start-up race below and took 11 cycles to start,
so it was not kept either. The last delay stage is now thin and strong again, since it takes a sharp edge
(1.9853 V at tt, 1.9883 V at ss_hot at the reference switch's en_d4 driver). The full sign-off run read 1.9838 to
1.9884 V over the four 1.98 V corners, worst at ss_hot.

Each of the next changes was run with the stress bench at ss_hot. The worst pair was the off PMOS of the en_d4
inverter: when en rose, the stack node of the bottom-plate NOR discharged through the channel that en_d4 gates
and dragged the weakly held en_d4 74 mV below ground. Putting en_d4 on the supply side of the stack instead
left the stack node floating and kicked 26 mV past the rail by the rising en_d4 (2.0058 V), so it was not kept;
a short, wide pull-down on en_d4 read 1.9846 V. The worst moved to the thin last stage of the slow delay, whose
gate late_c the ramp of late_a coupled past the rail. A 30 fF ballast on late_c read 1.9836 V, a three times
wider PMOS on late_c 1.9844 V (its own gate-drain capacitance grows with it), and a single slow stage with a
sharp late_a 1.9847 V; none was kept. Two thick inverters between late_c and the thin last stage read 1.9827 V
and are kept, with the short en_d4 pull-down. The full sign-off run then read 1.9811 to 1.9838 V over the
corners. The worst pairs are the p1e driver of the clock generator (1.9838 V at ss_cold), whose output the
channel of S_az lifts past the rail while vx settles at track start, and the p-well NAND of the switch (1.9825 V
at ss_hot), whose output the rising en_d2 kicks 5 mV past the rail. Both are rail nodes held up by couplings
that last longer than 1 ns; a stronger driver only scales the excess down, and S_az must keep its thin lvt gates on p1e.
The row stays in the pending list.

Junction forward bias on a falling input at the cold corner
-----------------------------------------------------------
The junction run at ss_cold (1.62 V) with the input falling from 3.47 V to 0 in 1 ns during track found
1.14 V of forward bias at the drain of the tie-gate pull-up and 2.40 V held across the kick driver. The weak
tie-gate pull-up lets the tie gate lag 1.1 V above the boost node, the switch gate lags it by about 0.65 V, and
the kick node is dragged to -0.98 V through the kick capacitor. The switch needs a path that lets its gate and
tie gate fall with a falling input. Not fixed: the row is in the pending list.

In the full sign-off run the same case at ss_cold did not finish within the time-out. The sign-off runs ngspice
with its HSPICE-compatible setting, and under it the trapezoidal rule stalled at the end of the falling edge,
2.251 us into the run. Run by hand from 1 us without that setting, it finished, and the junctions read 1.14 V
at the tie-gate pull-up (falling edge), 0.88 V at the kick driver, 0.82 V at the top-plate tie and the switch
body on the rising edge (the output lags the input through the switch into Cs, and the symmetric ties hold the
p-well midway), 0.73 V at the lift devices, 0.63 V at the gate pull-up, 0.58 V in the level shifter, and 0.45 V
from the p-well to the input. With Gear integration, with the well tie at l = 1 um, or with a thick lift
device, ngspice stopped with a time step too small at the input node at 2.2506 us. Gear was tried in the bench
so that the ss_cold run would fail at once, but after the thick stages of the slow delay came in (see the gate
coupling entry) the Gear run at ss_cold passed the edge and then made no progress beyond 2.2516 us in 5
minutes, with the input still 0.145 V above the source, the gate 0.6 V and the tie gate 1.1 V above the boost
node and the kick node at -0.85 V (the run to 2.2 us takes 43 s). Before that change, a series resistance of
the kit's value read as 900 Ohm um^2 over the drawn area on the two well diodes turned the Gear abort into a
stall before 2.26 us; after it, a looser reltol of 1e-3 or a shunt of 1e12 Ohm on every node did not reach 2.3
us in 6 minutes either. The bench keeps Gear, with which the other corners finish (1.05 V at tt, 0.94 V at
ss_hot, 0.92 V at ff_hot, all at the tie-gate pull-up), and the ss_cold run ends at the sign-off's time-out.
Meeting 0.3 V with 50 Ohm, 1 ns full-scale edges needs a switch whose p-well follows the lower of its two
terminals through cross-coupled ties and much stronger followers for the gate, the tie gate and the kick node.
That redesign has not been tried; the row stays in the pending list.

The switch stayed off after start-up at the cold corner
-------------------------------------------------------
The start-up row read 13 cycles at ss_cold, 1.62 V: the switch lost the sample of the twelfth period. The kick
pulled pg down and left the top-plate PMOS at about 1.0 V of source-gate drive, and the level-shifter PMOS, at
l = 1 um, lifted pg back to the boost node before the gate had risen, so the gate stayed low. That PMOS is now
l = 4 um: the pull-up stack holds pg in hold and it only has to keep it there. The start-up bench at ss_cold then
read 2 cycles, and the gate rose past 4 V 21.6 ns after clk.

Autozero switch gates held past the rails
-----------------------------------------
The stress bench at 1.98 V read 1.9838 V at ss_cold at the p1e driver, and the junction bench 1.9876 V at
ff_hot at the same node. When p1e closes S_az at track start, vx moves by up to 0.6 V at about 0.4 V/ns, and
the gate-to-channel capacitance of S_az drives about 30 uA into p1e. The on pull-up carries it to vdd, so p1e
sat 3.75 mV past the rail for over 1 ns, and S_az's own gate-to-body pair (p1e against a body on vss) held the
same value. p1e_b was dragged below ground in the same way against a PMOS body on vdd. A thick driver alone
would only have moved the worst pair onto S_az.

Each half of S_az now sits in its own well, the NMOS in an isolated p-well over a deep n-well on vdd and the
PMOS in its own n-well. In track, thin ties gated like their half of S_az put each well on vout and vx. In hold
a thick tie puts it back on its rail, because a body left on vout would be forward-biased by the held output.
Every device of the p1e and p1e_b drivers after track_on is thick. With this, the stress bench at tt, ss_cold,
ss_hot and ff_hot and the junction bench at ss_hot and ff_hot found no thin pair of S_az, its ties or the
drivers held more than 3 uV past the supply (S_az and its ties at most 1.71 V), and the junctions of S_az and its ties at most
0.11 V forward in the steady runs and 0.17 V under the input edges. The body effect of S_az is gone as well,
so az_ron fell from 504 to 209 Ohm at ss_cold.

The first wells had lvt ties to vout alone. Under the input edges of the junction bench at ss_hot, vx fell up to
0.25 V ahead of vout, and the drain junction of S_az on vx was forward-biased by 0.27 V against a p-well on
vout. Wider vout ties left 0.26 V, because the p-well already followed vout closely. Ties from each well to vx
as well took it to 0.18 V, but as lvt devices they leaked 1.5 uA out of the floating vx in hold at ff_hot (an
operating point of atten alone), since in hold they sit at zero gate drive against a well on its rail. Plain
devices of 0.5 um length leak about 30 pA there, and with them the junction read 0.17 V. Their off-state
conductance on vx still raised the noise estimate at ff_hot from 476.8 to 487.7 uV, because the noise bench
integrates from 1 Hz. Ties of 1 um length read 483.5 uV and 0.20 V at the junction, and at half that width
478.7 uV and 0.23 V, so the 0.5 um ties were kept for the junction margin.

The first cut kept the thin first stage and the transmission gate from track_on. In the stress bench at ss_hot,
p1e_b was pulled 28 mV below ground through the weaker thick pull-down while vx fell, and its recovery coupled
through the output stage into p1e_b_pre. The transmission gate carried that current into track_on, which was
then held 15 to 35 uV past the rail for over 1 ns. The transmission gate now sits between two thick stages in
the p1e branch and p1e_b_pre has its own thick inverter, so track_on drives only gates. The p1e chain grew by a
stage, which cut the p1e-to-p1 gap to 1.3 ns at ff_hot in the cgen bench, and the MIM of the p1 delay went from
3 to 3.4 um (1.57 ns).

The kit's pw2dn card on the new p-well stopped the first stress run at ss_cold 8 ns in with a time step too
small, although the junction was 0.64 V reverse-biased. The card alone, on a ramp from 0 to 1.9 V through
5 kOhm against 1.98 V, stopped near 1.1 V at -40, 27 and 105 C, and it ran with rs left out. The kit's rs of
900e-12 becomes picoohms at the drawn area. The ps2dn card, whose anode is on ground, ran on the same ramps.
atten's p-well junction is now the kit's pw2dn_noresistor card (see the first entry).
This stall is not the one at the forward sidewall knee, which leaving out rs does not cure.
With the kit's card the operating point of the az_ron bench at ss_cold also put the p-well at 2.08 V, above the
supply, and read 174 Ohm.

Junction forward bias under fast input edges
--------------------------------------------
The junction run (full-scale 1 ns edges from 50 Ohm, in track and in hold, each corner at its own supply) read
1.05 V at tt with the first cut. Each attempt below was run with ``signoff sim`` on the junction bench.

1. Cross-coupled p-well ties, each in series with a device gated by the tie gate, the tie gates lifted by the
   full supply (from the switch gate and from a small boost capacitor on out), a wider pg follower and kick
   driver, and the lift node held on pg by its own NMOS in track: 0.60 V at tt. The middle node between a
   cross tie and its series device was left floating at hold entry and coupled 0.6 V below the p-well, and the
   ties of both terminals still held the p-well between in and out while out lagged.
2. Tie gates lifted by about a threshold only, from capacitors precharged through diode-connected devices:
   0.39 V at tt, then 0.46 V with wider ties. On a 3.5 V/ns edge the lifted gates and the bottom plate lag the
   input themselves, so no tie network kept pace.
3. An input filter in the macro (res_high_po, about 2 kOhm, and a 30 x 30 um MIM, about 1.8 pF): the switch
   sees edges of a few ns, and the edges read 0.06 V at tt. The remaining figure was the bottom plate dipping at
   hold entry, where the gate pull-down drains the boost node through the top-plate PMOS (0.43 V at ff_hot).
   A 16 x 16 um bottom-plate ballast and a stronger gate pull-down brought the schematic to 0.26 V at ff_hot,
   0.27 V at ss_cold, 0.17 V at ss_hot and 0.19 V at tt, and the ss_cold run finishes. The filter costs 1000
   um^2 and a 6 ns pole with the 1 kOhm source, far above the signal band.

The trapezoidal rule finishes the ss_cold run again, so the stress runs no longer use Gear.

The drawn core at the cold corner
---------------------------------
With the extracted core the switch turned on too slowly at ss_cold (bsw_turn_on about 300 % at 20 ns): the
40 fF of wiring on pg leaves the turn-on kick with pg at 0.35 V against a boost node at 1.67 V, where the
top-plate PMOS barely conducts. The kick capacitor went from 9 to 12 um and the top-plate PMOS from 6 to 10 um
(2.8 %). The larger PMOS then coupled the falling gate at hold entry into pg and lift, 0.42 V below the p-well
(bsw_junction at ss_cold). Two fixes were tried and not kept: a 4 x 4 um MIM from lift to bt, which the lift
tie empties into pg at turn-on and so slowed the switch again, and an NMOS clamp from pg to bt late in hold,
which loaded pg the same way. The kick driver now takes NOR(not en, hold_g), so at hold entry the kick lifts
pg before the gate falls and the top-plate PMOS is off first (0.27 V). The precharge device was 0.42/2 um: at
-40 C with its source near 1.2 V it put back 0.17 V of boost charge in a 500 ns hold, so the junction run at
ss_cold still read 0.44 V on the tie-gate pull-up. At 1/0.5 um it reads 0.26 V.

Power-up
--------
Judged over the whole start-up run (200 ns supply ramp, 3.3 V at the input), the junctions read 0.77 V at tt
with the first cut, at the reference switch's level shifter while the supply ramps and at the first turn-ons,
on boost capacitors that the doubler had not charged. Attempts, each run with ``signoff sim`` on the powerup
bench at tt:

1. A hold-off in the clock generator that keeps the enables low until a p2 and the next p1 have passed, with
   the precharge of each switch clocked from its own phase meanwhile: 0.70 V. The first turn-ons are clean
   now. What is left happens while the supply itself ramps, when the rising kick node lifts pg above a boost
   node that no precharge device can charge yet.
2. An NMOS clamp from pg to the boost node, gated by the bottom-plate hold: 0.60 V, and it was removed again
   because it slowed turn-on on the drawn core (see above). The run reads 0.74 V at tt without it.
3. The kick pull-up supplied from the boost node through two PMOS in the boost n-well, gated by kick_b and by
   the switch gate, so that kick never rises above bt: 0.51 V at tt. At hold entry, though, kick then rose
   to the boost node at vin + vdd and threw pg far above it, and the step bench at ss_cold read 45 % turn-on
   error and 0.58 V of junction bias. It was removed.

The pg pull-down to the bottom plate that mended the cold turn-on with resistors and capacitors low (see
below) raised the figure to 0.92 V at ss_cold and 0.77 V at tt (powerup bench, four corners, 0.68 V at ss_hot
and ff_hot). The worst junction is still the drain of the pg pull-up PMOS against its n-well on bt.

Not met after three attempts. What is left is the supply ramp itself, while no precharge device conducts
yet and the kick node rises with the supply. The next step would be a boost node that follows the supply
during the ramp, for example a PMOS precharge from vdd gated by the switch gate, which the planted doubler
fault would then no longer reach.

Precharge clock stack
---------------------
The three-input precharge NOR of the switch logic let its inner nodes float at vdd at track start, and the
rising inputs kicked them 65 mV past the rail for several ns against the grounded output (2.04 V held at
ff_hot in the junction run). Its pull-up stack is thick oxide now.
Thin devices held past the rails by coupling
--------------------------------------------
Once S_az had its own wells, the stress bench at 1.98 V still read 1.9840 V at ss_hot, 1.9846 V at ff_hot and
1.9823 V at ss_cold. A pair over 1.98 V was always a thin device on a node that sits at a rail while some
current flows into it for over 1 ns, so the excess was a few tenths of a mV to 4 mV. We listed every thin pair
held past 1.98 V from the waveforms of the three corners, not only the worst one, because the figure is printed
to 0.1 mV and 0.05 mV already counts. The nodes fell into a few groups:

=====================================  ==================================================  ======================================
node                                   what held it past the rail                          fix
=====================================  ==================================================  ======================================
ready, ready_step                      floating at vdd, kicked by the rising p1 (4 mV)     thick pass gate and ready_b inverter
ck_shaped, p1_shaped, track_shaped     slow input ramp through the stage's own Cgd         every stage after the slow node thick
hold_done, track_done                  NAND stack node charging through the done device    done stages and done devices thick
en_gnd                                 drain of S_gnd on top                               thick en_gnd NOR
hold_g, hold_w, hold_b                 drains of their 5 V loads in the core               thick output stages
well_nand                              the rising en_d2                                    thick p-well NAND and buffer
en_d4, en_late                         stack nodes discharging through their channels      thick devices on both nodes
p1, p2                                 pre_low discharging through the device gated by ck  thick local copy of ck in each switch
pre, pre_b                             the doubler capacitors                              thick precharge buffers
=====================================  ==================================================  ======================================

The first round (all of the above except the done stages, p1 and the ck copy) moved the worst pair to the thin
done stage behind the thick shaped_b stage, 1.9854 V at ss_hot, because a thick shaped stage ramps its output
over about 3 ns. With the done stages thick as well, the three corners read 1.9803, 1.9801 and 1.9803 V, now at
the select latches: the thick en_gnd NOR has larger gates, and each edge of p1_b kicked held_gnd_b, which the
latch holds only through two minimum devices in series, 0.3 mV past the rail for over 1 ns. Each enable NOR
now takes its select from a static inverter of the latched select (pick_in_b, pick_gnd_b, pick_ref_b), and the
stress bench read 1.9800 V at ss_hot, ff_hot and ss_cold.

The thick output stages of the switch logic are slower, and hold_b came up 1.0 ns after hold_g at hold entry
instead of 0.68 ns. The bottom plate floats in that time, and its dip read -0.304 V at the bottom-plate hold
device in the stress bench at ff_hot (0.287 V before). The thick stages were then sized for the edges that
start hold (wide pull-ups on hold_g, hold_w and hold_b, a wider en_d2 driver and a short en_b3 stage), and the
stress bench read 0.2748 V there. Making the keepers of the select latches thick as well (see the power-up
entry below) was tried and not kept: the larger clocked gates kicked held_gnd_b and held_ref_b 1.2 mV past the
rail at ss_hot.

With all of this the stress bench reads 1.9800 V at tt, ss_cold, ss_hot and ff_hot (the largest pair left is
20 uV past the rail, at the select input through its 10 kOhm bench resistor), and the junction bench at ff_hot
reads 1.9800 V. The thick delay stages lengthen every gap of the clock generator, to 2.68 ns from p1e to p1 at
ff_hot and to about 9 ns at ss_cold.

Thin devices past the rails at power-up
---------------------------------------
The power-up bench at ff_hot read 2.0706 V across the lower keeper of the input select latch. Through the whole
supply ramp p2 is high and the latch is open, so the inner node of its NMOS keeper floats, and the ramp couples
it 0.09 V below ground, where it stays until the first p2 falls 300 ns later. The other pairs over 1.98 V came
from the hold-off: ready_b, lifted past the rail while ready ramps up at the first transfer and then slow to
fall; p2_b and p1_b, which carried the step and transfer currents through the channels that they gated; and p1,
kicked by the same transfer. The step and transfer gates now have thick inverters of their own (step_b,
transfer_b), and three thick stages sharpen ready_b before ready_ok reaches thin gates.

Thick keepers of the same widths took the latch pair away, and the power-up bench read 1.9802 V at ff_hot (the
last pairs at held_in_b when ready_ok first rises). They cost the stress row, though: 1.9803 V at ss_cold and
1.9801 V at tt, with held_gnd_b and held_ref_b held just past the rail by the weaker thick keepers, and 1.2 mV
past it with keepers about five times as wide at ss_hot. The keepers are therefore thin, and with them the
power-up bench read 2.0672 V at ff_hot. Two latches whose keeper has no floating node were tried next, each run
with the power-up bench at ff_hot.

Minimum ties from each inner node to its rail, an NMOS on held_down gated by p2 and a PMOS on held_up gated by
p2_b, took the pair across XNfck_in away, and the bench read 1.9801 V at held_in_b. The ties are on while the
latch is open, and p2_b follows p2 by a gate delay, so at each edge of p2 a tie and the clocked keeper device
conduct together and pull on a held_b that nothing holds in that instant. In the same run held_in_b rose to
0.34 V as the latch closed (0.04 V without the ties) and held_gnd_b fell to 1.61 V as it opened (1.93 V). The
ties were not kept.

The 1.9801 V came from the clocked input stage. Its PMOS node sel_in_up floats while the latch is closed with
sel_in high, and the first rise of ready_ok, which comes in the first track phase, kicked it to 2.09 V through
the gate of XPr_in. It then leaked back through the off XPck_in into held_in_b, which sat 0.07 mV past the rail
for over 1 ns. The run without the ties shows the same excess under the larger keeper pair.

In the latch that is now in the design, each keeper stack has a bridge, a minimum PMOS from held_b to held_down
and a minimum NMOS from held_b to held_up, both gated by held. A bridge conducts when the rail device of its
stack is off, so the inner node is always on its rail or on held_b. The bridges have no clocked gate, so they
never open a path from held_b to a rail, and at the p2 edges held_b moves no more than before (0.014 V and
1.932 V in the two places above). ready_ok pulls held_b up directly instead of through the clocked stack, so
its first rise lands on a driven node. A low ready_ok now sets held_b at once, and its rise still waits for p2.
Through the ramp held_in_down stays on held_b, but the bench at ff_hot still read 1.9801 V, now at XPr_in. With
the ready_ok device out of the stack, sel_in_up floats through the whole hold-off, and the first fall of p2
kicked it to 2.16 V through the gate of XPck_in. The same leak then held held_in_b 0.055 mV past the rail for
over 1 ns.

With the bridges the power-up bench reads 1.9737 V at tt, 1.8191 V at ss_cold and 1.7750 V at ss_hot, all in the
switch logic. The stress bench reads 1.9800 V at tt, ss_cold, ss_hot and ff_hot with the junctions at most
0.2838 V, the cgen bench meets its rows at the four corners, the track bench reads 1.29 mV at tt and 3.17 mV at
ss_cold, and the start-up bench reads 3 cycles at ss_cold, as it did without them. The row stayed in the
pending list, and both attempts had ended at sel_in_up, the one node of the latch that still floated beside the
rail. Two more attempts followed, each run with the power-up bench at ff_hot.

4. The input stage of each select latch got a bridge of its own, a minimum PMOS from sel_up to held_b gated by
   held (XPbridge_sel_in, XPbridge_sel_gnd, XPbridge_sel_ref). It conducts while held_b is high, and that is the
   only state in which sel_up can sit at the rail undriven: sel high and ready_ok low, which is the whole
   hold-off when sel_in is high. With held_b low the node floats a threshold above ground, where the kick of
   p2_b does no harm. The first fall of p2 (503.6 ns) now lifts sel_in_up to 2.04 V instead of 2.16 V and shares
   the charge with held_in_b, which XPr_in brings back within 1 ns. Before, held_in_b had stayed past the rail
   for 31 ns. The bench still read 1.9801 V, now at XPtrack_slow, because p1_b was held 0.056 mV below ground
   for 17 ns in the first track phase. The run without the bridge shows the same (0.053 mV), hidden under the
   latch figure. The enable gates cause it. Their stack nodes en_in_stack and en_gnd_stack float near vdd
   through the hold-off (1.77 V and 1.74 V), since pick_in_b and pick_gnd_b hold the rail devices off. The
   first fall of p1_b at 508 ns turns on XPen_ina and XPen_gnda, and the nodes drain into the low enables with
   a slow tail as they near the threshold (en_in_stack from 0.53 V to 0.43 V and en_gnd_stack from 0.98 V to
   0.82 V over the next 7 ns). That current flows through the gate capacitance of the p1_b devices and holds
   p1_b below ground.
5. Each enable gate then got a bridge of the same kind from its stack node to its enable, gated by the pick
   input, so it conducts while the rail device of the stack is off. It is a minimum NMOS for en_in, a thick
   0.42/0.5 um NMOS for en_gnd, whose devices are thick because en_gnd goes below ground, and a minimum PMOS
   for en_ref, whose stack is on the NMOS side. The stack nodes now sit on the low enables through the
   hold-off, and the bench read 1.9800 V at ff_hot (held_in_b 0.016 mV past the rail at the first rise of
   ready_ok). Each fall of p1_b now kicks en_gnd_stack to about -0.17 V for a moment, which forward-biases
   the drain of its bridge by as much. That is under the 0.3 V junction limit, and the stress bench's worst
   junction is elsewhere.

The bridges of attempt 5 are in the design. The figures below were read afterwards, each from ``signoff sim``
on signoff/sampler.toml. The cgen bench meets its rows at tt, ss_cold, ss_hot and ff_hot, the track bench
reads 1.29 mV at tt and 3.17 mV at ss_cold, and the start-up bench reads 3 cycles at ss_cold. The power-up
junction figure is the known miss at the reference switch and did not change.

=======  ===================  ================  ====================  ===================  =====================
corner   powerup 1.8 V (V)    powerup 5 V (V)   powerup junction (V)  stress 1.8 V (V)     stress junction (V)
=======  ===================  ================  ====================  ===================  =====================
tt       1.9736               4.8082            0.7696                1.9800               0.2661
ss_cold  1.8200               4.4601            0.9211                1.9800               0.2833
ss_hot   1.7759               4.5738            0.6795                1.9800               0.2554
ff_hot   1.9800               4.9207            0.6788                1.9800               0.2636
=======  ===================  ================  ====================  ===================  =====================

Slow turn-on at the cold corner
-------------------------------
The switch-step bench at ss_cold reads a drive error of 310 % (worst of the seven inputs, at 3.47 V) on the
tree before the thick stages came in and 316 % after them, and the start-up bench at ss_cold reads 4 cycles on
both trees. At track start the kick takes pg down to about 0.2 V with the boost node near 1.45 V, but the gate
then rises by only about 0.25 V in the first 5 ns and is still 0.6 V short of its final value 50 ns later. The
thick stages of the switch logic do not cause it. Those runs were made on a tree that still carried the lift
ballast to bt, which empties into pg at turn-on (see the entry on the drawn core); with it gone and the larger
kick capacitor and top-plate PMOS, the step bench read 2.6 % at ss_cold.

After the thick stages were merged the step bench read 88 % at ss_cold and then 6.5 % at ss_hot. Two causes:
the thick stages of the slow delay released the p-well 2.4 ns later, and until then the body effect of the
grounded p-well slows the switch and the bottom-plate follower; and hold_b now comes up with hold_w, so the
boost capacitor is no longer pumped above vdd at hold entry (1.62 V instead of 1.75 V at ss_cold). The rising
stage of late_a is twice as wide and drives a 5 um MIM instead of 6 um, and the bottom-plate follower is 16 um
wide. A 4 um MIM released the p-well before the ties came up, and the input's dip at turn-on then coupled the
floating p-well 0.41 V below ground at ss_cold; 5 um keeps it above -0.3 V. The step bench now feeds the input
switch through the macro's input filter, as the macro does, and reads 0.74 % at ss_cold, 0.64 % at ss_hot,
0.50 % at tt and 0.47 % at ff_hot.

Thin en inverter of the kick NOR
--------------------------------
The kick NOR needs en inverted early at hold entry. A 1/2 um thin inverter was held 0.1 mV below ground for over
1 ns by the gates of the thick NOR (stress_1v8 1.9801 V at tt and ss_hot). A thick inverter cured that but was
slow at ss_cold, so kick_b no longer led the falling gate and lift went 0.36 V below the p-well (bsw_junction).
The inverter is thin and 3/4 um wide: the stress bench reads 1.9800 V at tt and ss_hot, with the excess under
the 0.1 mV that the figure shows, and bsw_junction 0.28 V at ss_cold. This is a stronger driver scaling the
excess down, not a structure that removes it.

Slow turn-on with resistors and capacitors low
----------------------------------------------
At the crossing ss_cold_rc_low (ss, -40 C, 1.62 V, resistors and capacitors low) the switch-step bench read
285 % of drive error at 20 ns and 0.2936 V of junction bias (``signoff sim`` on crossings/crossings.toml,
bsw_step). The inner nodes at 3.47 V in show the cause. With the MIM capacitors low the kick capacitor is
smaller against the fixed load of pg, and the kick takes pg from 1.62 V down to only 0.25 V. As the gate
takes its charge, the floating bottom plate sags to -0.17 V and the boost node with it to 1.40 V, so the
top-plate PMOS has 1.15 to 1.3 V of source-gate drive, little more than its threshold at -40 C. The gate
creeps to 0.9 V in 20 ns, and the bootstrap takes off only once the gate passes the threshold of the
bottom-plate follower, 21 ns after enable. At ss_cold, with the capacitors high, pg reaches 0.21 V and the
take-off comes 10 ns earlier, so the CI corner had little margin too. Each attempt below was run with the
same bench at ss_cold_rc_low.

1. A minimum NMOS from pg to the bottom plate, gated by kick_b, in the substrate (XNPB, 0.42/0.5 um). It takes
   pg on from where the kick leaves it down to bb (0.09 V 3 ns after the kick), and the gate passes 1 V 8 ns
   after enable. It turns off once bb passes vdd less a threshold, and below that it only ties pg to bb,
   where XNPG holds it in track anyway. The bench read 0.18 % and 0.2994 V. The junction figure was the lift
   node at hold entry with 1.0 V in, which sat 0.2936 V below the p-well before the change as well.
2. The lift track of the drawn core moved from between pg and gtie to between pg and bt. At hold entry lift
   floats for a moment, after the gate has turned XNL off and before it has turned XLH1 on, and gtie falls
   by 2.4 V with the gate. The extracted netlist carried 2 fF from gtie to lift, and now carries 0.02 fF. With
   both changes lift stays within 0.15 V of the p-well, and the bench read 0.18 % and 0.279 V (the worst
   junction now in the switch logic, at the local copy of ck).

The boost voltage in track is about 30 mV lower at ss_cold_rc_low with the pull-down (1.455 V against
1.484 V of drive at 0 V in). The switch rows read as follows afterwards, each from ``signoff sim`` on
crossings/crossings.toml for the crossings and on signoff/sampler.toml for the CI corners:

==============  ===============  ==================  =============
corner          bsw_turn_on (%)  bsw_junction (V)    bsw_ron (Ohm)
==============  ===============  ==================  =============
ss_cold_rc_low  0.18             0.2790              640
ss_cold_high    0.56             0.2837              326
ff_hot_low      0.33             0.2246              623
ff_hot_rc_high  0.51             0.2633              410
tt              0.46             0.2580              453
ss_cold         0.58             0.2796              574
ss_hot          0.73             0.2371              783
ff_hot          0.45             0.2635              425
==============  ===============  ==================  =============

At the CI corners the junction bench read 0.2558, 0.2799, 0.2375 and 0.2637 V of forward bias (tt, ss_cold,
ss_hot, ff_hot), at most 1.9800 V on a 1.8 V pair and 5.1533 V on a 5 V pair. The stress bench read 1.9800 V
on a 1.8 V pair at all four, at most 5.2235 V on a 5 V pair and at most 0.2836 V of forward bias. Start-up at
ss_cold takes 3 cycles.

Tie gate above the boost node at the cold crossing
--------------------------------------------------
With the junction bench at ss, -40 C, 1.62 V and the resistors and capacitors low, a falling full-scale edge
in track lifted the tie gate of the input switch 0.51 V above the boost node and the gate 0.31 V above it.
The filter output falls at 0.74 V/ns there. Both nodes follow the boost node down only through PMOS that pg
gates (XTP and XMP), and pg, which moves the 290 fF kick capacitor through its 2 um follower XNPG, lagged the
input by 0.6 V. Two changes were run on the extracted core with the edges case of that crossing:

1. A PMOS from gtie to the gate, gated by the bottom plate, so that gtie follows the gate without pg: 0.37 V.
   The gate itself still lagged the boost node by 0.36 V. Not kept.
2. XNPG three times wider (6/0.5 um): 0.278 V, with the worst junction back in the switch logic. In CI the
   switch-step bench then read 5.5 % of drive missing 20 ns after enable at ss_cold: at turn-on XNPG lifts
   pg from the kick to the input, which ends the strong drive of the top-plate PMOS, and the stronger device
   ended it sooner. At 4/0.5 um the step bench reads 1.4 % there and the crossing 0.268 V. Kept at 4 um.

P-well left floating in steady track
------------------------------------
Once in and out agree neither cross tie conducts at ss_cold, so the p-well sat 0.12 V (input switch at
3.47 V) and 0.22 V (reference switch) below the lower terminal at the end of the on-phase, wherever the last
edge had left it. Each change was run on the extracted core with the steady cases at ss_cold and the edges
case at ss_cold_rc_low.

1. Weak plain ties (0.42/4 um) from in and out to the p-well, gated by gtie: 2.7 mV of deviation, but the
   junctions went to 0.296 V (steady) and 0.290 V (edges). The nodes between the cross ties and their series
   devices, tin and tout, float once gtie falls at hold entry, and its 5 V fall coupled them below a p-well
   that now sat exactly at the input. Before, the floating p-well had sat lower and hidden it.
2. The weak ties from tin and tout to the p-well, gated by the boost node, so they never turn off: 2.7 mV and
   0.279 V (steady), 0.285 V (edges). Kept.

The p-well that now sits at the source also takes the body effect off the switch: bsw_ron at ss_cold fell
from 659 to 591 Ohm, and at ss_cold_rc_low from 901 to 794 Ohm.

First samples lost after power-up at the cold crossing
------------------------------------------------------
Once the crossings ran the start-up bench, it read 4 cycles at ss, -40 C, 1.62 V with the capacitors low: the
first two samples after the hold-off were 0.55 and 0.43 V short. At the first turn-on the boost capacitor of
the input switch held only 0.8 V. The cross-coupled doubler starts from a threshold below vdd and gains
each pump the share of vdd that its 7 um capacitors put across about 50 fF of wiring and devices on each
node, less a threshold of its cross-coupled NMOS. At -40 C that gain nearly vanishes, so dbl reached 1.72,
2.11 and 2.37 V over the first three pumps against 2.82 V in steady state, and the precharge NMOS stops a
threshold under dbl. With 12 um doubler capacitors the bench reads 2 cycles there, and the first sample is
on the line.

Power-up, second round
----------------------
Judged from 0 s, the power-up run at ss_cold read 0.96 V on the extracted core after the changes above, again
at the reference switch: when the logic wakes at about 1.2 V of supply, the bottom plate is grounded, the
boost node falls with it to about 0 V, and the kick rises to vdd and lifts pg to 1.17 V. Three attempts, each
run with the powerup bench on the schematic core at ss_cold and tt (the schematic reads 0.96 and 0.77 V):

1. An NMOS clamp from pg to the boost node, gated by the bottom-plate hold. At 0.42/0.5 um it read 0.83 V,
   and at 4/0.5 um 0.79 V, with pg still 0.73 V over the boost node in the ramp. With 1.3 V of gate drive
   and a threshold near 1 V at -40 C the clamp cannot take the kick's charge, which arrives in 20 to 40 ns.
2. The kick's supply on a port of its own, held at ground until the clock generator's hold-off ends and then
   raised by a weak PMOS into a 10 um MIM, with the clamp gated by the gate pull-down: 0.79 V at ss_cold and
   0.77 V at tt. pg stayed within 0.35 V of the boost node through the ramp. The kick, now floating through
   the hold-off, was dragged 0.62 V below ground when the clamp took pg down, and at the first hold entry the
   weak supply drooped from 1.55 to 1.08 V under the kick capacitor's charge, so the kick stopped short and
   was dragged 0.74 V below ground when the boost node fell.
3. The kick's supply from a strong PMOS whose gate falls slowly after the hold-off, and the kick held at
   ground by its own NMOS until then: 0.79 V at ss_cold and 0.67 V at tt. In the ramp pg again stood 0.67 V
   over the boost node, which the clamp could not follow down when the bottom plate was grounded, and the
   input switch's kick rose in hold over a boost capacitor at about 1 V.

None was kept. Besides the kick, every run shows these, each above 0.3 V at ss_cold:

- The operating point before the ramp. With the supply at 0 and 3.3 V at the input, every well and node of
  the switches floats, and at -40 C the kit's junctions need 0.36 to 0.45 V of forward bias to carry the
  picoamperes that the reverse junctions leak into them (0.25 V at tt, 0.04 V at ss_hot). Lowering gmin to
  1e-15 in a copy of the deck raised it to 0.70 V. No device conducts without a supply, so no change of the
  switch holds this state.
- The autozero switch's wells in the ramp (vx 0.49 V and vout 0.48 V under pw_az), and the bottom plates
  under their p-wells (0.42 V).
- The first turn-on of the reference switch, one period after the hold-off, with its boost capacitor at
  0.81 V: the kick takes pg to -0.49 V.

The row stays in the pending list with its figure.

Thin inverter past the rail behind the bottom-plate NOR
-------------------------------------------------------
The raw 1.8 V peak of the stress run showed XB2p of the switch logic at 2.12 to 2.18 V gate to source for
about 150 ps every period at 1.98 V, which the 1 ns window of the 1.8 V row passes. At hold entry en_d4 fell
about 0.9 ns after en, in about 100 ps from its thick driver. The output of NOR(en, en_d4), plate_nor, was
then held low only by the thick NMOS gated by en_d4, which was turning off, and pulled up through the
10/0.5 um thick PMOS gated by en_d4, which was turning on. The gate-drain and channel charge of those two
devices landed on plate_nor, whose only other load was the thin inverter behind it, and took it to -0.17 V.

The NOR, its thin inverter and the en_d4 stage are replaced by NAND(en_b1, en_b3), which drives the thick
hold_b stage directly. A first NAND with a 4 um NMOS stack pulled plate_buf down so fast that the gate-drain
capacitance of the thick stage took hold_b 0.286 V below ground at ss_cold. A 1 um stack reads 0.237 V there,
now at the hold_w driver. The raw 1.8 V peak of the stress run at tt went from 2.1495 V at XB2p to 2.1241 V at
the p2 inverter of cgen, 27 mV below four kit inverters on the clock edge in the same run.

Raw peaks of the kit inverters and the time step
------------------------------------------------
Each stage of the kit inverter chain in the stress decks switches in about 40 ps. At ngspice's
default trtol the time step stepped over most of the overshoot: at tt the fourth stage read 2.134 V, with an
undershoot that changed from edge to edge, against 2.155 V with the step held to 5 ps near the clock edges.
With trtol=1 every edge reads 2.149 V at tt, and the steady case takes 55 s against 45 s. Breakpoints every
5 ps near the edges read 2.155 V but doubled the run time, so they were not kept. The chain and trtol=1 go only
into the decks of the stress bench, whose row stress_1v8_peak reads the chain; the junction, power-up and
sequence decks run without them, as the junction and power-up decks did before the chain came in.

On-resistance measured over two tracks
--------------------------------------
The clocked on-resistance bench first took the unloaded drop in one track and the loaded drop in the next. At
a high input the boost capacitor gains charge at every hold entry, and the drive rose by up to 117 mV from one
track to the next at ss_cold, so the two drops came from different switches. A steady 3.47 V read 401 Ohm
against 659 Ohm in the first track after 0 V samples. Both drops now come from that first track, the unloaded
one from an identical switch without the test current. With the boost_third fault the single switch had not
settled 200 ns before the loaded drop, and the deck stopped on a negative on-resistance, which the fault
check does not count as a catch. In ngspice, ``meas avg`` over a window past the end of the data returns 0
rather than failing, so the deck checks the run's last time point.

Input below ground
------------------
At -0.3 V, at tt and ss_cold, the deep n-well of the input switch (on the filtered input) reaches the sidewall
knee of the kit's ps2dn card and ngspice stops with a time step too small. The card is left as shipped, and
the absolute maximum input is set at -0.05 V, where every junction stays within 0.3 V. In the first
absolute-maximum configuration a single stopped run left every row it belonged to without a value, so the
rated levels and the levels past them are rows of their own, and a table of every run is written from the
logs.

The kick NOR's en inverter once more
------------------------------------
With the wider pg follower the CI stress run read 1.9801 V at ss_hot, at the thin en inverter of the reference
switch's kick NOR. After turn-on pg and the bottom plate follow the input up, their gate capacitance to
kick_b lifts it 0.1 V past the rail, and the NOR's gates, whose drains sit on kick_b, held the inverter's
output 0.06 mV below ground for a little over 1 ns. The narrower follower alone still read 1.9801 V. The
inverter's NMOS went from 3 to 5 um, and the stress run reads 1.9800 V at ss_hot and tt.

Autozero PMOS leaking into vx at the fast, hot, low-supply crossing
-------------------------------------------------------------------
At ff, 1.62 V, 105 C with resistors and capacitors low (ff_hot_low), the held output at the top of the range
sits only 0.2 to 0.26 V below the 1.62 V gate of S_az's PMOS, and the lvt device did not turn off. With
signoff sim on the tree of commit 1fddb9e, INL read 3.77 mV, settling 5.38 mV and settling_sar 18.9 mV at
that crossing, each against the stretched sample, which holds for 2 us. The attenuator alone at its hold
operating point passed 11.7 nA into vx with vout at 1.36 V and 57 nA at 1.417 V, against a flat 65 pA with
vout below 1.1 V. No CI corner had fast transistors at 1.62 V, so the crossings now run the inl, settle and
settle_sar benches at ff_hot_low.

No single device meets both ends. A standard-threshold PMOS stops the leak but gave az_ron 2789 Ohm at
ss_cold (40/0.35) and 1154 Ohm (120/0.35). A longer lvt device (120/1.0) kept az_ron at 222 Ohm but still
leaked 0.85 nA at 1.417 V, 0.57 mV on Cf over the 2 us of the stretched hold.

The PMOS half is now a T whose middle a thick NMOS ties to vcm in hold, so the outer half leaks into vcm and
the inner one sees only the amplifier's offset. Three attempts led there, each read at ff_hot_low on the
settle deck's first periods:

- Both halves 80/0.35 on p1e_b, thin lvt tie: the leak was gone (settling 0.24 mV) but the held output sat
  40 mV low. Both halves open on the same edge, the middle floats until the tie conducts, and the inner half's
  channel charge went back into vx rather than to vout.
- Inner half 40/0.35, outer 80 or 120/0.35, both on p1e_b: 11 mV low.
- Inner half 40/0.35 on p1e_b, outer 120/0.35 on p1 through a thick inverter in atten, so the middle stays on
  the driven vout while the inner half opens: 2.1 mV low against 0.55 mV with the plain gate. This is the
  design now. In the CI run of commit 08e9b79 INL reads 1.33 mV, settling 0.181 mV and settling_sar 0.184 mV
  at ff_hot_low, az_ron 277 Ohm at ss_cold (209 before), the corner offset -18.9 mV at ff_hot (-12.9 before)
  and pm_track 64.1 deg at ff_hot (65.0 before).

The held output no longer droops at the top of the range (5 uV over the last 100 ns of the hold, against
0.39 mV before), so the rest of the 1.33 mV is a static bow, which was not traced further here.

With S_az no longer joining vout to vx through its leakage in hold, the 1 TOhm that gave vx its DC level in
the hold copies of benches/loop.sp and benches/noise.sp let the well ties' leakage rail vout in the operating
point at ff_hot, and the loop bench found no crossing. Both now use 1 GOhm, which Cf bypasses from about 50 Hz.

Kit cells of the sequencer past the rail at 1.98 V
--------------------------------------------------
The stress rows judged track_hold alone, with the selects from ideal sources, so the sequencer's kit cells ran
only in the function and start-up decks, where no pair is judged. The own rows seq_stress_1v8 and seq_stress_5v
now judge the sampler with its sequencer (measure.stress, case sequence): 1.98 V supply, clk, rst_n and test
each through a kit buf_2, rst_n released in period 1 and one test sequence from period 4, full-scale edges to
3.47 V from 1 kOhm, and the ADC's array switched. In the CI run of commit 08e9b79 the 1.8 V pair held for
1 ns reads 2.397 V at tt, 2.329 V at ss_cold, 2.381 V at ss_hot and 2.224 V at ff_hot, all in the sequencer;
track_hold's own devices stay within 1.98 V and the 5 V pairs within 5.26 V.

The cause is in the kit's cells. The node between two devices in series floats once both are off, and the
edge on one of their gates couples it 0.3 to 0.4 V past the rail. At -40 C the junction leakage takes hundreds
of ns to bring it back, so the device between that node and the output, which sits at the other rail, holds
2.3 to 2.4 V. Every flip-flop and latch has such a stack in its clocked feedback, and every gate with series
devices has one too. The same nodes forward-bias their n-well or p-well junctions by up to 0.49 V, which no
row judges.

Three attempts, each read with the sequence case at ss_cold, where the netlist of the flow as it stands reads
2.3285 V:

- The flow with the cells that the first run named excluded (dfstp, dfrtn, nor4 and nor4b in every drive): it
  chose dfrtp_1, dfsbp_1 and or4b gates, and read 2.3264 V at the series PMOS of an or4b_4.
- The flow restricted to inverters, two-input NAND and NOR gates and dfrtp_1: 2.3386 V at a nand2_1.
- 31 of the library's flip-flops and latches alone (every type of df*, dl* and edf*, in drives 1 to 4), 5 fF
  on each output, clocked at 1 MHz with data and reset edges at ss, -40 C, 1.98 V, and judged as the stress
  rows judge: every one held 2.30 to 2.33 V, so no kit storage cell can hold the state within the limit. The
  scan flip-flops were not run.

The flow was kept as it was, since neither netlist was better by more than 3 mV. The row stands in
signoff/pending as unmet with the figures above. A sequencer that meets it needs storage and gates whose inner
nodes cannot float, which the kit's standard cells do not provide.

Model defaults left at the figures before the autozero T
--------------------------------------------------------
The autozero T moved the output offset at tt from -1.15 to -2.18 mV (benches/model_offset.sp with ron
388 Ohm), and the switch table had moved since its defaults were written (434 against 447 Ohm at 3.3 V). The
model in model/track_hold.sv kept the old figures, and at its own defaults without noise it missed the
transistors at tt by 1.049 mV at 0 V, with every level off by about the same amount. The model_agreement row
did not see it, because the model bench passes each corner's own figures to the model; the sequencer benches,
which run the defaults, allow 25 mV.

The own row model_defaults_agreement now runs the model at the defaults written in the file against the same
transistor levels at tt. The defaults were taken again from `signoff sim signoff/sampler.toml model --corner
tt`: RON_2 to RON_6, SLEW, OFFSET and NOISE_RMS. The same run then read 0.041 mV.
