Crossings and runs outside CI
=============================

Crossings of the ranges
-----------------------

signoff/crossings.toml runs at four crossings of the specification's ranges that the CI corners do not
reach: ss at -40 C and 1.98 V with resistors and capacitors high (ss_cold_high), ff at 105 C and 1.62 V with
them low (ff_hot_low), ss at -40 C and 1.62 V with them low (ss_cold_rc_low), and ff at 105 C and 1.98 V with
them high (ff_hot_rc_high). A fast input filter against slow transistors is where the junction row once
failed, so besides each block's shortest bench (bsw_ron and bsw_step for the switch, az_ron for the
attenuator, loop for the amplifier and its bias, cgen for the clock generator) the crossings run the
junction, stress and start-up benches of the whole circuit with the rows that CI holds them to. At ff_hot_low,
where the held output comes closest to the supply and the off switches on vx leak most, they also run the
INL, settling and settling_sar benches against the specification's limits. CI runs the configuration in
``make check``, and ``make crossings`` runs it alone.

.. crossings:start

Written by tools/crossings_table.py from `signoff run signoff/crossings.toml` of 2026-12-26 14:16 UTC on the tree of commit b79a293, verdict PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - output at the end of hold against its final value after a full-scale input step at 1 MS/s, up and down (transistors, extracted switch)
     - at most 0.54
     - 0.1812
     - mV
     - ff_hot_low
     - 0.1812
     - 0.1812
     - met on the schematic
   * - input-referred INL over 33 levels from 0 to 3.3 V after end-point correction (transistors)
     - at most 3.2
     - 1.328
     - mV
     - ff_hot_low
     - 1.328
     - 1.328
     - met on the schematic
   * - settling as in the settling row, 0 V then 3.47 V, with the ADC's 2 pF array switched
     - at most 0.54
     - 0.1838
     - mV
     - ff_hot_low
     - 0.1838
     - 0.1838
     - met on the schematic
   * - amplifier phase margin in the hold loop with its real load
     - at least 60
     - 72.866
     - deg
     - ff_hot_low
     - 72.866
     - 88.757
     - met on the schematic
   * - amplifier phase margin in the unity-gain track loop with its real load
     - at least 60
     - 64.305
     - deg
     - ff_hot_low
     - 64.305
     - 85.465
     - met on the schematic
   * - bootstrapped switch on-resistance, worst of 0, 1.65, 3.3 and 3.47 V in
     - at most 1000
     - 603.96
     - Ohm
     - ff_hot_low
     - 316.98
     - 603.96
     - met on the schematic
   * - gate drive 20 ns after enable against its final value, worst of seven input levels
     - at most 5
     - 1.2833
     - %
     - ss_cold_rc_low
     - 0.32357
     - 1.2833
     - met on the schematic
   * - largest forward bias of any junction of the switch pair over its turn-on and hold-entry steps at seven input levels
     - at most 0.3
     - 0.2793
     - V
     - ss_cold_rc_low
     - 0.2249
     - 0.2793
     - met on the schematic
   * - autozero switch on-resistance, worst from 0.5 to 1.3 V
     - at most 1000
     - 276.8
     - Ohm
     - ss_cold_rc_low
     - 127.24
     - 276.8
     - met on the schematic
   * - longest time two enables are high together
     - at most 0
     - 0
     - ns
     - ss_cold_high
     - 0
     - 0
     - met on the schematic
   * - p1e falls before p1
     - at least 1
     - 3.254
     - ns
     - ff_hot_rc_high
     - 3.254
     - 7.463
     - met on the schematic
   * - p2 rises after p1 falls
     - at least 2
     - 5.178
     - ns
     - ff_hot_rc_high
     - 5.178
     - 7.483
     - met on the schematic
   * - p2 falls before p1 rises
     - at least 2
     - 5.88
     - ns
     - ff_hot_rc_high
     - 5.88
     - 9.2067
     - met on the schematic
   * - vout held after the rising clk at which the ADC samples it: clk at vdd/2 to p2 falling or p1e rising
     - at least 1
     - 3.5939
     - ns
     - ff_hot_rc_high
     - 3.5939
     - 7.917
     - met on the schematic
   * - largest forward bias of any junction of the macro at the corner's own supply, with full-scale input edges in track and in hold from 50 Ohm
     - at most 0.3
     - 0.2676
     - V
     - ss_cold_rc_low
     - 0.2249
     - 0.2676
     - met
   * - largest terminal-pair voltage that any 1.8 V device holds for 1 ns or longer, with the input edges of the junction row
     - at most 1.98
     - 1.98
     - V
     - ss_cold_high
     - 1.7235
     - 1.98
     - met
   * - largest instantaneous terminal-pair voltage of any 5 V device, with the input edges of the junction row
     - at most 5.5
     - 5.2917
     - V
     - ss_cold_high
     - 4.8926
     - 5.2917
     - met
   * - largest instantaneous terminal-pair voltage of any 5 V device at 1.98 V supply and 3.47 V input
     - at most 5.5
     - 5.2125
     - V
     - ss_cold_rc_low vdd=1.98 vin_max=3.47
     - 5.1694
     - 5.2125
     - met
   * - largest terminal-pair voltage that any 1.8 V device holds for 1 ns or longer, at 1.98 V supply and 3.47 V input
     - at most 1.98
     - 1.98
     - V
     - ss_cold_rc_low vdd=1.98 vin_max=3.47
     - 1.98
     - 1.98
     - met
   * - largest forward bias of any junction of the macro at 1.98 V supply with 0 and 3.47 V steady input
     - at most 0.3
     - 0.2645
     - V
     - ff_hot_rc_high vdd=1.98 vin_max=3.47
     - 0.2578
     - 0.2645
     - met
   * - clock cycles after a supply ramp from all nodes at 0, with 3.3 V already at the input, until every held sample is within 1 mV of the last of 12; the period count plus one if the last is not within 25 mV of the ideal line (whole circuit)
     - at most 3
     - 2
     - cycles
     - ss_cold_high
     - 2
     - 2
     - met on the schematic
   * - rising clk edges of the start-up run at which valid is high; no test sequence is started there
     - at most 0
     - 0
     - 
     - ss_cold_high
     - 0
     - 0
     - met on the schematic
   * - largest instantaneous terminal-pair voltage of any 1.8 V device at 1.98 V supply and 3.47 V input, less that of four kit inverters (sky130_fd_sc_hd__inv_1, the last loaded by a copy) on the bench's clock edge in the same run
     - at most 0.01
     - -0.0081
     - V
     - ss_cold_rc_low vdd=1.98 vin_max=3.47
     - -0.0151
     - -0.0081
     - met
   * - largest \|pw - min(in, out)\| of each switch over the last 100 ns of its on-phase, steady 0, 1.65 and 3.47 V input at the corner's own supply
     - at most 50
     - 4.19
     - mV
     - ff_hot_rc_high
     - 1.67
     - 4.19
     - met

.. crossings:end

The switch's turn-on and junction rows once missed at ss_cold_rc_low (285 % and 0.305 V on the tree of
commit 1ba05f1), where the kick left pg about 0.25 V above ground and the gate took about 40 ns to rise. A
small NMOS now pulls pg down to the bottom plate at turn-on. The same crossing later showed the tie gate of
the input switch 0.51 V above the boost node on a falling full-scale edge in track, which the wider pg
follower mended (see the design failures).

Runs outside CI
---------------

These runs are too long or too many for CI and were made once, each with its make target and on the tree of
the commit named with it. They use the drawn and extracted switch core unless the run says otherwise.

Mismatch
~~~~~~~~

``make mismatch`` runs settling, INL and the step of the held output at vin = vref over 10 fixed-seed
mismatch samples at tt. The last figure is what S_az and the switches leave on vx, referred to the input:
at vin = vref the top plate ends where it started, so the held output moves against the end of track only
by that charge. The run was made on the tree of commit 6e30504, with the switch core still simulated from
its schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - settling after a full-scale step, every mismatch sample
     - at most 0.54
     - 3.6138
     - mV
     - tt sample 7
     - 0.2498
     - 3.6138
     - missed on the schematic
   * - input-referred INL over 33 levels, every mismatch sample
     - at most 3.2
     - 0.0662
     - mV
     - tt sample 5
     - 0.0345
     - 0.0662
     - met on the schematic
   * - input-referred step of the held output against the end of track at vin = vref, every mismatch sample
     - at least -15, at most 15
     - -11.947
     - mV
     - tt sample 5
     - -11.947
     - -11.402
     - met on the schematic

INL and the injection are met in every sample. The settling row of that run is not, and its figure is not
a settling error: the bench then compared the sample after a step with the same sample taken by a second
unit with track and hold stretched, and under mismatch that unit has its own offset. Every sample agreed
with its own sample five periods later within 0.024 mV (up and down), and the whole of the miss was the
difference against the stretched unit (0.07 to 3.6 mV).

The configuration now takes both references from one unit (benches/settle_one.sp: the steps at 1 MS/s,
then the same steps sampled with 2 us of track and 2 us of hold later in the same run). Its settling row
alone was run over the same 10 samples with ``signoff sim mismatch/mismatch.toml settle --samples 10`` on
the tree of commit 3502687, with the drawn core:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - settling after a full-scale step, both references taken by the same unit, every mismatch sample
     - at most 0.54
     - 0.0446
     - mV
     - tt sample 2
     - 0.0281
     - 0.0446
     - met on the schematic

The CI settling rows now take the same single-unit form (benches/settle_one.sp and, with the ADC's array
switched, benches/settle_sar_one.sp).

Power-up
~~~~~~~~

``make powerup`` runs the power-up case of the stress command with a 20 us supply ramp, and with a 200 ns
ramp and the clock starting 5 us late, both at tt with 3.3 V already at the input and judged over the whole
run. The run was made on the tree of commit e48aab8, whose circuit is that of the CI run of b79a293. The
junction figures equal those of the run on commit 8667af8, before the autozero change; the pair figures fell
from 1.9458 and 1.946 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - largest forward bias of any junction over a 20 us supply ramp with 3.3 V at the input
     - at most 0.3
     - 0.6337
     - V
     - tt
     - 0.6337
     - 0.6337
     - missed
   * - largest 1.8 V terminal-pair voltage held for 1 ns over a 20 us supply ramp
     - at most 1.98
     - 1.9369
     - V
     - tt
     - 1.9369
     - 1.9369
     - met
   * - largest forward bias of any junction with the clock starting 5 us after a 200 ns supply ramp
     - at most 0.3
     - 0.7801
     - V
     - tt
     - 0.7801
     - 0.7801
     - missed
   * - largest 1.8 V terminal-pair voltage held for 1 ns with the clock starting 5 us late
     - at most 1.98
     - 1.9312
     - V
     - tt
     - 1.9312
     - 1.9312
     - met

Both miss the junction limit at the reference switch's level shifter (its pg above the boost node, at the
drain of the long PMOS XMLS) while the supply ramps, as the powerup row of CI does with its 200 ns ramp. The
attempts are in the design failures, and the rows stand in the pending list.

Absolute maximum input
~~~~~~~~~~~~~~~~~~~~~~

``make absmax`` holds the input at one level from 1 kOhm for four periods, with the supply at 1.98 V, at
tt, ss_cold and ff_hot. Each run is judged from the end of its second period by the rules of the stress
rows (junctions within 0.3 V of forward bias, 5 V device pairs within 5.5 V, 1.8 V device pairs within
1.98 V for 1 ns or longer) and by the held output against the ideal line (within 25 mV). The rated levels,
-0.05 and 3.7 V, are binding rows of absmax/absmax.toml, and the levels past them are printed rows that
gate nothing. The run was made on the tree of commit 8667af8, whose circuit is that of the CI run of
2daf9e3, and its verdict was SIGNOFF PASS.
tools/absmax_table.py wrote the table below from its logs. The devices are named as in the extracted
switch core: x0 is the pg pull-down on the bottom plate (XNPB) and x36 the gate pull-down (XNG).

.. list-table::
   :header-rows: 1

   * - Input (V)
     - Corner
     - Junction forward (V)
     - 5 V pair (V)
     - 1.8 V pair, 1 ns (V)
     - Held error (mV)
     - Result
   * - -0.3
     - tt
     - 
     - 
     - 
     - 
     - stops at 32.117 ns, timestep too small at xa.xth.xrin.rb
   * - -0.3
     - ss_cold
     - 
     - 
     - 
     - 
     - stops at 14.384 ns, timestep too small at xa.xth.xrin.rb
   * - -0.3
     - ff_hot
     - 0.4835
     - 3.7968
     - 1.98
     - 2.0194
     - junction over 0.3 (xa.xth.xin.xcore.x0 sb)
   * - -0.2
     - tt
     - 0.3878
     - 3.8349
     - 1.98
     - 2.0558
     - junction over 0.3 (xa.xth.xin.xcore.x0 sb)
   * - -0.2
     - ss_cold
     - 0.358
     - 3.8842
     - 1.98
     - 1.6633
     - junction over 0.3 (xa.xth.xin.xcore.x0 sb)
   * - -0.2
     - ff_hot
     - 
     - 
     - 
     - 
     - stops at 8.618 ns, timestep too small at xa.xth.xin.kick_b
   * - -0.1
     - tt
     - 0.2995
     - 3.8347
     - 1.98
     - 2.0671
     - within every rule
   * - -0.1
     - ss_cold
     - 0.268
     - 3.8843
     - 1.98
     - 1.655
     - within every rule
   * - -0.1
     - ff_hot
     - 0.33
     - 3.7966
     - 1.98
     - 3.3247
     - junction over 0.3 (xa.xth.xin.xcore.x0 sb)
   * - -0.05
     - tt
     - 0.2656
     - 3.835
     - 1.98
     - 2.0689
     - within every rule
   * - -0.05
     - ss_cold
     - 0.2555
     - 3.8842
     - 1.98
     - 1.6504
     - within every rule
   * - -0.05
     - ff_hot
     - 0.2888
     - 3.7964
     - 1.98
     - 3.3909
     - within every rule
   * - 3.7
     - tt
     - 0.2656
     - 5.3954
     - 1.98
     - 2.405
     - within every rule
   * - 3.7
     - ss_cold
     - 0.2562
     - 5.4671
     - 1.98
     - 1.3605
     - within every rule
   * - 3.7
     - ff_hot
     - 0.2613
     - 5.3374
     - 1.98
     - 5.7566
     - within every rule
   * - 3.8
     - tt
     - 0.2651
     - 5.4912
     - 1.98
     - 2.4227
     - within every rule
   * - 3.8
     - ss_cold
     - 0.2558
     - 5.5621
     - 1.98
     - 1.345
     - 5 V pair over 5.5 (xa.xth.xin.xcore.x36 dg)
   * - 3.8
     - ff_hot
     - 0.2613
     - 5.433
     - 1.98
     - 6.5163
     - within every rule

The rated range is therefore -0.05 to 3.7 V. Above it the gate pull-down of the input switch holds the
boosted gate and reaches 5.56 V at 3.8 V at ss_cold. Below it the bottom plate, which follows the input in
track, dips further at each hold entry, so -0.1 V forward-biases the pg pull-down's source by 0.33 V at
ff_hot. At -0.3 V the runs at tt and ss_cold, and at -0.2 V the run at ff_hot, stop with a time step too
small within the first 35 ns. The held output stays on the ideal line at every level that runs to the end.
The run before the switch changes of this round (commit a898048) gave the same ratings; there -0.2 V at ff_hot
ran to the end with 0.41 V on the pg pull-down.
