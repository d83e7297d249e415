Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
specification and the plan. Each finding below is a case they worked through by hand. A second reading of the
plan added three cases (R-1 to R-3). The first whole circuit was then read as netlists and waveforms
(RV-1 to RV-8), and the plan as changed by it went to a fresh reviewer (RV-9 to RV-14). The tree with the
drawn core, the model and the sequencer was read again as netlists, extraction and waveforms (RV-15 to RV-25).
Faults found later in whole-circuit runs are RV-26 onward.
The last column says which test or run covers the finding now. Where a row is named, its figure at every corner is in the table of
results of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - DR-1
     - Plain 1.8 V transmission gates at VCM = 0.81 V (ss_cold, 1.62 V) barely conduct, so the track loop loses
       phase and the Cf reset is incomplete.
     - serious
     - Cf stays across vx and vout and S_az is lvt: nfet 20/0.35 beside a T of pfets 40/0.35 and 120/0.35
       (RV-26).
     - Own row ``az_ron`` (worst on-resistance from 0.5 to 1.3 V) at every corner, ``pm_track`` and
       ``settling`` at every corner. Covered now.
   * - DR-2
     - The track loop at beta = 1 with 2 pF plus Cs loses phase margin when GBW rises at the cold corner.
     - serious
     - GBW set by the input pair and Cc at every corner, Miller capacitor of 10 pF with a res_high_po nulling
       resistor.
     - Locked rows ``pm_track`` and ``pm_hold`` at every corner (benches/loop.sp, Tian's double injection with
       the real atten, amp and bias). Covered now.
   * - DR-3
     - A noise budget that leaves out the switch terms and does not bound Cc reads about 510 uV.
     - serious
     - Cc of 10 pF with the input pair's gm raised to hold GBW, vx noise counted 4.1 times and hold noise 3
       times at the input, S_az included.
     - Locked row ``noise`` at 105 C at every corner, each term printed. Covered now.
   * - DR-4
     - .noise with an on nfet_g5v0d10v5 in the path reads low or NaN, and the boosted nodes have no DC path.
     - serious
     - The top node is fed by resistors equal to the source plus the switch on-resistance. The post step fails
       on a NaN, a negative or missing contribution and on contributions that do not add up to the total.
     - tests/test_noise.py, and own row ``noise_method`` (the same code on an RC with a known kT/C). Covered now.
   * - DR-5
     - A top-plate PMOS gate handed straight to Vin has Vsg = VDD - Vin, below threshold above about 0.44 V in
       at ss_cold, so the boost never starts.
     - serious
     - Capacitive turn-on kick on the PMOS gate at track start, then the gate is handed to Vin through an
       NMOS gated by the switch gate.
     - Own row ``bsw_turn_on`` (drive within 5 % of final 20 ns after enable, seven input levels) at every
       corner. Covered now.
   * - DR-6
     - The gate drive falls with the input through the boost node's parasitics, so Ron grows at 3.3 V in.
     - serious
     - Boost capacitor sized from the drive formula, deep n-well off the boost node.
     - Own row ``bsw_ron`` at 0, 1.65, 3.3 and 3.47 V at every corner. The model bench reads the
       on-resistance at seven levels from 0 to 3.3 V at every corner, and the locked row ``sndr`` judges the
       distortion it gives. The planted fault boost_third (the boost capacitor at a third of its area) takes
       the on-resistance at ss_cold from 546 Ohm at 0 V to 3.5 kOhm at 3.3 V and the SNDR to 59.5 dB. Covered
       now.
   * - DR-7
     - A p-well tie that conducts before the switch forward-biases the top node's n+ junction by about 0.6 V
       (the emitter of the parasitic npn).
     - serious
     - The p-well is held at ground until a slow delay has passed, then tied to the lower of in and out by
       the cross-coupled ties of RV-1.
     - Own rows ``bsw_junction`` and ``junction_forward`` at every corner, with the kit's diodes placed at the
       drawn areas. Covered now.
   * - DR-8
     - At hold entry the wrong order drops the deep n-well under the p-well, shorts vin to ground or pulls
       the bottom plate below 0.
     - serious
     - Deep n-well on in. Hold entry runs PMOS off, gate down, p-well and bottom plate to ground, then
       precharge, from one delay chain.
     - Own rows ``bsw_junction`` (also the lowest bottom-plate voltage), ``junction_forward`` and
       ``stress_junction``. Covered now.
   * - DR-9
     - Selects that change while p1 is high make two enables overlap and tie vin to ground.
     - serious
     - Select latches in cgen transparent only while p2 is high.
     - Own rows ``enable_overlap`` and the three phase gaps (benches/cgen.sp) at every corner. Locked row
       ``seq_bench`` runs the sequencer around the model in Icarus (tests/cases/seq.cases): test raised at
       eight phases of clk and held, second test edges from the ground select to the period after the last
       valid sample, and rst_n in track and in hold, idle and during the ground, reference and input
       samples. Every change of a select must fall on a falling clk or on the assertion of rst_n, and the
       selects must be one-hot after every change. Covered now in logic simulation.
   * - DR-10
     - A settling reference that stretches only the hold carries the same track residue, so a slow reset
       path reads 0.
     - serious
     - settle.err_mv is the worse of the sample five periods later and the same sample with track and hold
       stretched to 2 us each.
     - Locked row ``settling`` and the planted fault that raises S_az to about 30 kOhm. Covered now.
   * - DR-11
     - A short start-up run takes its own last sample as settled, so a dead bootstrap passes.
     - serious
     - 12 periods from all nodes at 0 with 3.3 V at the input, the last sample held to the ideal line.
     - Locked row ``startup`` and the planted fault that shorts a clock-doubler capacitor. Covered now.
   * - DR-12
     - Hold slewing left out the kick of about -0.4 V before the +0.55 V swing.
     - minor
     - The settling row is run at ss_hot with the whole circuit, kick included.
     - Locked row ``settling`` at ss_hot. Covered now.
   * - DR-13
     - A 1 ns window on the stress figure passes a short overshoot of the boosted gate.
     - minor
     - 5 V devices are judged on the raw peak, 1.8 V devices on the largest value held for 1 ns, and the
       raw 1.8 V peak and the junction bias are printed.
     - tests/test_stress.py (a 0.5 ns spike and a 2 ns plateau in both orders, garbled and missing input).
       Covered now.
   * - DR-14
     - CI time was undercounted, and the sequencer's cells would slow every deck.
     - minor
     - The sequencer appears only in the function and start-up decks. The cost of a simulated microsecond is
       recorded.
     - Recorded in the README with the CI run that made it. The stalled junction run is gone (RV-2). The
       sampler, with the sequencer's 422 transistors in kit cells, runs only in benches/track.sp and
       benches/startup.sp, and both use the KLU solver, whose held samples agree with Sparse's to the
       printed 10 uV. Run side by side at tt, the track bench took 106 s of CPU for 10.01 us against 41 s
       for the 8.01 us of track_hold alone, and the start-up bench 113 s against 55 s.
   * - DR-15
     - The hold kick takes vx near 0.05 V at 1.62 V with 3.47 V in, so a larger parasitic forward-biases
       S_az's junctions.
     - minor
     - vx kept inside the rails, judged through the S_az junctions.
     - Own row ``junction_forward`` at every corner at its own supply, which judges the S_az well junctions
       too. Covered now.
   * - R-1
     - Junction bias checked only at 1.98 V with a steady input misses a p-well still high when the reference
       switch pulls top down (ss_cold, 1.62 V, 3.3 V in) and an input falling during track.
     - serious
     - The junction run uses each corner's own supply and full-scale input edges in track and in hold from
       50 Ohm.
     - Own row ``junction_forward`` at every corner. Covered now.
   * - R-2
     - With the SAR array disconnected at hold start, the kick takes vx above 1.98 V or below 0.
     - serious, did not hold
     - None needed: the hold loop holds vx near vcm while the kick passes. With the fixture's load cut from
       2 pF to 0.2 pF for the whole run, vx stayed between 0.335 and 1.527 V at ff_hot and 1.98 V with 0 V in,
       and between 0.406 and 1.517 V at ss_cold and 1.62 V with 3.47 V in, and the stress figures stayed
       within their limits except the 1.8 V figure already in the pending list (1.9840 V, the same device).
     - Run once with measure.stress on the tree that added the ``hold_after_clk`` row, by hand with the two
       corner headers; not part of CI. The switched array is now run in CI as RV-12 describes.
   * - R-3
     - valid rises while vout is still slewing, and no sampling instant is defined.
     - serious
     - The ADC samples vout at the rising clk while valid is high. p2 ends at least 1 ns after that edge:
       the cgen bench read 0.65 ns at tt with p2 ended straight from the clock, so the end of hold now waits
       for a slow edge of its own (3.48 ns at tt).
     - Own row ``hold_after_clk`` at every corner (benches/cgen.sp). Locked row ``seq_bench`` holds valid
       to every rising clk in logic simulation, and the own rows ``valid_sampling_instant`` and
       ``valid_sampling_instant_startup`` hold valid against the sampling instant at every corner in the
       function and start-up decks, with the sequencer as kit cells.
   * - RV-1
     - Full-scale 1 ns input edges from 50 Ohm in track forward-biased eight junctions of the switch, worst
       1.05 V at tt: the gate, the tie gate and the lift node could only follow the boost node down through
       devices gated by pg, which lagged the input, and equal ties held the p-well midway between in and
       out.
     - serious
     - Cross-coupled p-well ties, each in series with a device that is on only in track, with their gates
       lifted above the driving terminal; a wider pg follower and kick pull-down; the lift node held on pg
       in track. An input filter (about 2 kOhm and 1.8 pF) slows the edges at the switch to a few ns. The
       attempts are in the design failures.
     - Own row junction_forward at every corner at its own supply (edges and the switched-array case), and
       junction_pairs_1v8 and junction_pairs_5v on the same runs.
   * - RV-2
     - The ss_cold junction run stalled at the forward sidewall knee of the pw2dn diode and held CI until
       the 30-minute time-out.
     - serious
     - Every well junction stays below the knee of its temperature in the junction run. The card is not
       patched beyond the rs = 0 of the kit's own pw2dn_noresistor variant (see RV-8).
     - Every corner of junction_forward finishes in the CI run.
   * - RV-3
     - S_az's channel drove current into p1e while vx moved at track start, and the thin pull-up held p1e
       3.75 mV past 1.98 V for over 1 ns.
     - serious
     - S_az in its own wells, tied to vout in track and to the rails in hold; every device of the p1e and
       p1e_b chains thick oxide; the same rule for the other drivers that a moving 5 V load or a slow ramp
       lifts past a rail.
     - Locked row stress_1v8 at every corner, and own row junction_pairs_1v8 under input edges.
   * - RV-4
     - The track noise on vx was weighted by 1 + (Cs + Cp)/Cf at the output, with kT/Cs added on top. Charge
       on the floating vx node reaches the output as ((Cs + Cp + Cf) dvx - Cs dtop - Cf dvout)/Cf, so
       amplifier noise counts only about 0.42 and the top-plate noise is correlated with it. The estimate read
       478 uV at ff_hot.
     - serious
     - The noise bench forms that charge as one .noise output in track. Cs, Cf and the part of Cp inside
       atten are measured on a copy of atten in hold, and the charge on the amplifier side of vx is integrated
       from its input current. kT/Cs is no longer added, because the share of the feed resistor in the track
       term is the top-plate kT/C already (59 uV at the input at ff_hot, where kT/Cs is 77 uV). The hold
       output noise still counts 3 times, and the 81 uV at the input that the off S_az gives below 1 kHz is
       left in and printed.
     - Locked row ``noise`` at 105 C, read with ``signoff sim`` on the schematic: 332 uV at ff_hot, 305 uV at
       tt, 283 uV at ss_hot and ss_cold. Own row ``noise_charge`` runs the same combination on a passive
       network against kT times the vx capacitance (0.04 %), and tests/test_noise.py runs it with the sign of
       each node or the sense gain changed, which moves it by 15 % or more. Covered now.
   * - RV-5
     - Power-up was judged nowhere, and at tt the reference switch's level shifter went 0.80 V forward at
       the first clock edge.
     - serious
     - The clock generator holds the enables low until a p2 and the next p1 have passed, and the precharge
       of each switch is clocked from its own phase meanwhile (RV-13).
     - Own rows powerup_junction, powerup_pairs_1v8 and powerup_pairs_5v over the whole start-up run. The
       pair rows are met at every corner. The junction row is not met: it reads 0.68 to 0.92 V over the
       corners while the supply ramps, and stands in the pending list after three recorded attempts. The
       20 us ramp and the late clock are run by make powerup and recorded in doc/crossings.rst.
   * - RV-6
     - The switch-step junction row read a hand-picked node list, and the steady junction at 1.98 V was
       judged by no row.
     - minor
     - The step bench saves every node, and measure.stress judges every junction of every device of the
       switch pair.
     - Own rows bsw_junction and stress_junction; tests/test_stress.py for the step judgement.
   * - RV-7
     - The noise and loop benches fed top through switch resistances copied from other runs (500 Ohm, and
       1.5 kOhm in all).
     - minor
     - Both benches first clock one bsw instance at 1.65 V for six periods and take its on-resistance from
       the drop and the current at its ports late in track. The feed resistors are then set to the source
       (1 kOhm in track, 100 Ohm in hold) plus that value before the small-signal runs.
     - Locked rows ``noise``, ``pm_track`` and ``pm_hold``. The switch read 341 Ohm at ff_hot and 335 Ohm at
       ss_cold, and the own row ``bsw_ron`` reads 339 Ohm at 1.65 V at ff_hot. Covered now.
   * - RV-8
     - Edited copies of the kit's well diode cards sat in the switch cell.
     - minor
     - The deep n-well diode is the kit's ps2dn card. The kit's pw2dn card stops ngspice through its rs of a
       few picoohms (bsw_ron at tt, and the card alone on a ramp), so the p-well diodes are the kit's
       pw2dn_noresistor card as the kit ships it, with its corner multipliers set in devices/wells.spice.
       Magic extracts no well diode, so the switch's diodes sit in the upper level at the drawn areas, and
       atten's p-well diode is placed by each instance of atten on its port pw_az.
     - LVS of bsw_core in signoff/bsw.toml; tests/test_layout.py holds the diode areas to the GDS, and
       tests/test_well_cards.py the noresistor card and its multipliers to the kit's pw2dn card.
   * - RV-9
     - Cross ties gated straight by in and out conduct while the p-well is grounded and pull a terminal to
       ground.
     - serious
     - Each cross tie is in series with a device gated by the tie gate, which is on only in track after the
       slow release.
     - Locked rows function and offset at every corner, and junction_forward.
   * - RV-10
     - Plain and cross ties together hold the p-well midway while in - out lies below the cross ties'
       threshold.
     - serious
     - No plain tie is left. The cross-tie gates are lifted by about a threshold from small precharged
       capacitors on the bottom plate and on out.
     - junction_forward at ss_cold, which finishes.
   * - RV-11
     - S_az with its body on vout in hold is forward-biased by up to 0.61 V, and a native thick NMOS leaks
       at 105 C.
     - serious
     - Wells tied to vout only in track and to the rails in hold.
     - junction_forward, inl and settling at every corner.
   * - RV-12
     - The ADC's array reconnected before p1e falls shares its charge into the sampled node.
     - serious
     - The array is connected no earlier than 20 ns after the falling clk, as the README's interface to the
       ADC states.
     - Own row settling_sar (0 V then 3.47 V) at every corner, and the switched-array case of the stress and
       junction runs.
   * - RV-13
     - Enables held low at power-up leave the doubler unclocked, so the boost capacitor stops at 0.4 to 0.7
       V.
     - serious
     - The precharge NOR of each switch takes its own phase (p1 or p2) as a third input, so the doubler is
       clocked every period. The hold-off releases after a p2 and the next p1.
     - Locked row startup and the planted fault doubler_top_plate; own powerup rows.
   * - RV-14
     - A pumped boost capacitor breaks the 5.4 V gate budget at 3.47 V, and a falling input drags the thin
       drivers of the switch's hold signals below ground.
     - minor
     - The stress runs hold 3.47 V for four periods in a row, and the drivers follow the RV-3 rule.
     - Locked rows stress_5v and stress_1v8 at every corner.
   * - RV-15
     - At ss, -40 C, 1.62 V with resistors and capacitors low, a falling full-scale edge in track lifted the tie
       gate of the input switch 0.51 V above the boost node (0.42 V from 1 kOhm). The filter output falls at
       0.74 V/ns there, and gtie followed the boost node down only through XTP, gated by a pg that lagged the
       input by 0.6 V. The gate lagged the same way (0.31 V).
     - serious
     - pg is what lagged: its follower XNPG, 2 um wide, could not move the kick capacitor at the filter's
       fastest edge, and every boost-well device that pg gates (XTP for gtie, XMP for the gate) then lost its
       drive. XNPG is twice as wide (4/0.5 um), so pg keeps up and gtie and g follow the boost node by the
       devices they had. At 6 um it also cut short the turn-on kick (5.5 % of drive missing 20 ns after
       enable at ss_cold).
       A second way down for gtie alone, a PMOS from gtie to the gate gated by the bottom plate, read
       0.37 V, because the gate lagged as well, and was not kept.
     - The crossings run in CI (signoff/crossings.toml) with junction_forward and the other junction and
       stress rows at all four crossings: junction_forward 0.268 V at ss_cold_rc_low in the CI run of 2daf9e3.
   * - RV-16
     - In steady track at ss_cold the tie-gate lifts sit under the ties' threshold, so once in and out agreed
       the p-well floated on its well capacitance, 0.12 to 0.22 V below the lower terminal.
     - serious
     - Two weak ties (0.42/4 um) hold tin and tout, the nodes between the cross ties and their series devices,
       on the p-well, with their gates on the boost node so they are on at all times. With the series devices
       on in track they give the p-well a DC path to in and out. They are weak against the cross ties, so while
       out lags an edge the p-well stays with the lower terminal rather than in the middle (RV-10), and tin
       and tout no longer float when the tie gate falls at hold entry.
     - Own row ``pw_follow`` (largest deviation over the last 100 ns of each on-phase at 0, 1.65 and 3.47 V,
       at most 50 mV) at every corner and crossing: 2.6 to 4.7 mV in the CI run of 2daf9e3, against 216 mV at
       ss_cold before, and the junction rows under the input edges.
   * - RV-17
     - bsw_ron and model_ron forced the boost, pg and doubler nodes with .ic and took one turn-on, so the
       precharge path was never exercised, and the model's table inherited the ideal start.
     - serious
     - benches/bsw_ron.sp clocks the switch at 1 MHz from its operating point with en and ck on one phase,
       so its own logic clocks the precharge every hold. After seven periods at 0 V the input moves to the
       level in the eighth hold, and the drop with 20 uA in that track is taken against an identical switch
       without it at the same instant, which is the least drive a sample sees. The model bench takes its table
       from this deck, and model_ron is gone.
     - Own row ``bsw_ron`` at every corner and crossing (754.7 Ohm at worst, ss_hot, in the CI run of
       2daf9e3), ``sndr`` and ``model_agreement``. tests/test_model.py runs the deck on a switch of known
       on-resistance and on broken copies.
   * - RV-18
     - The drawn core is loose: 84 fF on the boost node besides the boost capacitor, and every net on a
       metal3 track the length of the device row.
     - serious
     - Not built here: the compact redraw comes with the drawing of the other blocks. The core changes of
       RV-15, RV-16 and RV-21 were made in layout/bsw_core.tcl as it stands.
     - Open.
   * - RV-19
     - XB2p of the switch logic held 2.12 to 2.18 V gate to source for about 150 ps every period at 1.98 V,
       which the 1 ns window of the 1.8 V row passes. plate_nor was coupled 0.17 V below ground by the wide
       thick devices gated by the late en_d4 at hold entry.
     - serious
     - The NOR, its thin inverter and the en_d4 stage are replaced by NAND(en_b1, en_b3) into the thick
       hold_b stage, so the late edge meets only small thin gates and the NAND's output carries the large
       thick gates.
     - Own row ``stress_1v8_peak``: the raw 1.8 V peak of the stress run no more than 10 mV above that of four
       kit inverters (sky130_fd_sc_hd__inv_1) on the bench's clock edge in the same run, at every corner and
       crossing: -0.045 to -0.006 V in the CI run of 2daf9e3. tests/test_stress.py holds the chain's figure
       apart from the macro's.
   * - RV-20
     - The power-up junction figure (0.92 V at ss_cold) comes from the kick node rising with the supply and
       lifting pg above a boost node that no precharge can charge yet.
     - serious
     - Three attempts, in the design failures: a pg clamp to the boost node in hold, the kick's supply held at
       ground until the hold-off ends, and the same supply released by a slow gate. The second and third took
       pg off the boost node in the ramp, but the unpowered operating point alone already puts 0.36 to 0.45 V
       across junctions of the floating wells at ss_cold, and further mechanisms (the autozero switch's wells
       and the bottom plate in the ramp, the first reference turn-on) stand above 0.3 V. None was kept. The
       larger doubler capacitors of the start-up fix charge the boost capacitors in fewer periods.
     - Own row ``powerup_junction`` and the slow-ramp and late-clock runs of ``make powerup``, in the pending
       list.
   * - RV-21
     - The extraction's well-layer capacitances were counted again by the kit diodes placed at the same
       areas, and the n-well on bt had no diode.
     - minor
     - bt is a port of the core, and bsw places the kit's ps2nw_noresistor diode on it at the drawn area. Beside
       each of the three diodes a capacitor of minus the extraction's well share (0.12 fF/um^2 of well area,
       from the kit's Magic tech file) leaves the junction counted once, by the diode with its bias.
     - LVS of bsw_core in signoff/bsw.toml; tests/test_layout.py holds the diode areas and the three capacitors
       to the GDS and the tech file, and tests/test_well_cards.py the ps2nw card and its multipliers to the
       kit's.
   * - RV-22
     - The junction and stress rows are judged from 2 us on, which hides 0.84 V at the first turn-on.
     - minor
     - Not done: the first turn-on after the operating point is a power-up event of the same kind as RV-20,
       and the rows stay judged from 2 us until power-up is met. Each run prints the whole-run figures beside
       the judged ones, marked as not judged.
     - Open, with RV-20.
   * - RV-23
     - The README put layout, sequencer and model ahead of its results, and the datasheet's plots needed
       matplotlib, which requirements.txt did not list.
     - minor
     - Results follow the block diagram; matplotlib is in requirements.txt; ``make datasheet RUN=ROOT`` writes
       the README table, the datasheet's tables and curves and the crossings table from one run.
     - A fresh clone in CI installs the packages of requirements.txt. Covered now.
   * - RV-24
     - -0.3 V at the input stops ngspice at the deep n-well to substrate knee.
     - minor
     - Absolute maximum ratings from the project's own runs, with the levels where a run stops written down.
     - ``make absmax`` (absmax/absmax.toml), recorded in doc/crossings.rst, and the datasheet. Covered now.
   * - RV-25
     - The hold-off's ready node has no DC path, so a supply that dips and returns finds it still set.
     - serious
     - Not built here: ready gets its reset with the power-down mode.
     - Open.
   * - RV-26
     - ff, 1.62 V, 105 C: the lvt PMOS of S_az leaks tens of nA from vout into vx (INL 3.77 mV).
     - serious
     - PMOS half as a T, middle on vcm in hold, vout half opened by p1.
     - ``inl``, ``settling``, ``settling_sar`` at ff_hot_low.
   * - RV-27
     - At 1.98 V the sequencer's kit cells leave stack nodes coupled 0.35 V past the rail: 1.8 V pairs held
       at 2.4 V.
     - serious
     - None with kit cells: every stacked gate and storage cell does it (three attempts).
     - ``seq_stress_1v8`` (pending), ``seq_stress_5v``.
   * - RV-28
     - The model's shipped defaults predate the autozero T: 1.05 mV from the transistors at tt.
     - minor
     - Defaults taken again from the model bench at tt.
     - ``model_defaults_agreement`` at tt.
