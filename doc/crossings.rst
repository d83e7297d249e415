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
junction, stress and start-up benches of the whole circuit with the rows that CI holds them to. CI runs the
configuration in ``make check``, and ``make crossings`` runs it alone.

.. crossings:start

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
run. The run was made on the tree of commit 9e2a22a.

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
     - 0.6277
     - V
     - tt
     - 0.6277
     - 0.6277
     - missed
   * - largest 1.8 V terminal-pair voltage held for 1 ns over a 20 us supply ramp
     - at most 1.98
     - 1.9737
     - V
     - tt
     - 1.9737
     - 1.9737
     - met
   * - largest forward bias of any junction with the clock starting 5 us after a 200 ns supply ramp
     - at most 0.3
     - 0.7695
     - V
     - tt
     - 0.7695
     - 0.7695
     - missed
   * - largest 1.8 V terminal-pair voltage held for 1 ns with the clock starting 5 us late
     - at most 1.98
     - 1.9737
     - V
     - tt
     - 1.9737
     - 1.9737
     - met

Both miss the junction limit at the reference switch's level shifter (its pg above the boost node) while the
supply ramps and before any precharge device conducts, as the powerup row of CI does with its 200 ns ramp.
The attempts are in the design failures, and the rows stand in the pending list.

Absolute maximum input
~~~~~~~~~~~~~~~~~~~~~~

``make absmax`` holds the input at one level from 1 kOhm for four periods, with the supply at 1.98 V, at
tt, ss_cold and ff_hot. Each run is judged from the end of its second period by the rules of the stress
rows (junctions within 0.3 V of forward bias, 5 V device pairs within 5.5 V, 1.8 V device pairs within
1.98 V for 1 ns or longer) and by the held output against the ideal line (within 25 mV). The rated levels,
-0.05 and 3.7 V, are binding rows of absmax/absmax.toml, and the levels past them are printed rows that
gate nothing. The run was made on the tree of commit a898048, and its verdict was SIGNOFF PASS.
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
     - stops at 12.071 ns, timestep too small at vclk#branch
   * - -0.3
     - ss_cold
     - 
     - 
     - 
     - 
     - stops at 1507.04 ns, timestep too small at xa.xth.xrin.rb
   * - -0.3
     - ff_hot
     - 0.4824
     - 3.4567
     - 1.98
     - 1.3115
     - junction over 0.3 (xa.xth.xin.xcore.x0 sb)
   * - -0.2
     - tt
     - 0.383
     - 3.5273
     - 1.98
     - 2.0549
     - junction over 0.3 (xa.xth.xin.xcore.x0 sb)
   * - -0.2
     - ss_cold
     - 0.3535
     - 3.5987
     - 1.98
     - 1.6622
     - junction over 0.3 (xa.xth.xin.xcore.x0 sb)
   * - -0.2
     - ff_hot
     - 0.4086
     - 3.4564
     - 1.98
     - 2.8506
     - junction over 0.3 (xa.xth.xin.xcore.x0 sb)
   * - -0.1
     - tt
     - 0.293
     - 3.5269
     - 1.98
     - 2.0676
     - within every rule
   * - -0.1
     - ss_cold
     - 0.2834
     - 3.5988
     - 1.98
     - 1.6542
     - within every rule
   * - -0.1
     - ff_hot
     - 0.3247
     - 3.456
     - 1.98
     - 3.3302
     - junction over 0.3 (xa.xth.xin.xcore.x0 sb)
   * - -0.05
     - tt
     - 0.2645
     - 3.5269
     - 1.98
     - 2.0696
     - within every rule
   * - -0.05
     - ss_cold
     - 0.2836
     - 3.5987
     - 1.98
     - 1.6532
     - within every rule
   * - -0.05
     - ff_hot
     - 0.2825
     - 3.4557
     - 1.98
     - 3.3932
     - within every rule
   * - 3.7
     - tt
     - 0.2635
     - 5.3651
     - 1.98
     - 2.4069
     - within every rule
   * - 3.7
     - ss_cold
     - 0.2829
     - 5.4413
     - 1.98
     - 1.3566
     - within every rule
   * - 3.7
     - ff_hot
     - 0.2609
     - 5.3068
     - 1.98
     - 5.757
     - within every rule
   * - 3.8
     - tt
     - 0.2643
     - 5.4599
     - 1.98
     - 2.4251
     - within every rule
   * - 3.8
     - ss_cold
     - 0.2836
     - 5.5369
     - 1.98
     - 1.3468
     - 5 V pair over 5.5 (xa.xth.xin.xcore.x36 dg)
   * - 3.8
     - ff_hot
     - 0.261
     - 5.3935
     - 1.98
     - 6.5191
     - within every rule

The rated range is therefore -0.05 to 3.7 V. Above it the gate pull-down of the input switch holds the
boosted gate and reaches 5.54 V at 3.8 V at ss_cold. Below it the bottom plate, which follows the input in
track, dips about 0.22 V further at each hold entry, so -0.1 V forward-biases the pg pull-down's source by
0.32 V at ff_hot. At -0.3 V the runs at tt and ss_cold stop with a time step too small, with the deep
n-well to substrate junction of the input switch at 0.31 and 0.32 V, at the sidewall knee of the kit's
well diodes. The held output stays on the ideal line at every level that runs to the end.
