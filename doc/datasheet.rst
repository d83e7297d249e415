bakstep-sampler datasheet
=========================

The sampler is a track-and-hold macro in SKY130 for the 10-bit, 1 MS/s monitor ADC of an optical-link
transceiver. It samples nodes from 0 to 3.3 V while running from a single 1.8 V supply, and hands the SAR
converter a held copy at one third of the input, referred to the reference:

    vout = vdd/2 + (vin - vref)/3

The input switch is a 5 V NMOS whose gate is lifted to the input plus the supply by a precharged boost
capacitor, so it can pass inputs above the supply with an on-resistance that hardly moves with the input.
A bottom-plate sampled 1 pF capacitor then gives its charge to a 3 pF feedback capacitor around a two-stage
Miller amplifier. A test-mode sequencer samples ground, the reference and the input once each on request,
so that the ADC can calibrate offset and gain in the field.

Block diagram
-------------

::

    vin  --[filter]--[bsw, en_in]--+
    vref ------------[bsw, en_ref]-+-- top --||-- vx --+------||------+-- vout (to the SAR array)
    vss  ------------[S_gnd, en_gnd]+      Cs 1 pF     |    Cf 3 pF    |
                                                       +---[S_az]------+
                                                       +-- amp(-)  out-+
                                              vcm ------- amp(+)
    clk ----------------------- cgen -- en_in, en_gnd, en_ref, p1e, p1, p2
    clk, rst_n, test -- seq -- sel_in, sel_gnd, sel_ref --> cgen,   valid --> ADC

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vin
     - analog in
     - input, 0 to 3.3 V (3.47 V with margin), from a source of up to 1 kOhm
   * - vref
     - analog in
     - reference, 1.65 V from at most 100 Ohm
   * - vcm
     - analog in
     - amplifier common mode, vdd/2 from at most 1 kOhm
   * - ibias
     - current in
     - 10 uA bias current into the pin
   * - clk
     - digital in
     - 1 MHz sample clock, high for track and low for hold
   * - rst_n
     - digital in
     - active-low reset of the sequencer to normal mode
   * - test
     - digital in
     - a rising edge starts one test sequence
   * - vout
     - analog out
     - held output for the SAR ADC, loaded by its 2 pF array
   * - valid
     - digital out
     - high through the hold of each test sample, qualifying the sample that the ADC takes at the next
       rising clk
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Input vin
     - 0
     -
     - 3.3
     - V
   * - Sample rate
     -
     - 1
     -
     - MS/s
   * - Load on vout
     -
     - 2
     -
     - pF

Every figure below comes from the four corners of the sign-off: tt (1.8 V, 27 C), ss at -40 C and at
105 C with 1.62 V and resistors and capacitors high, and ff at 105 C with 1.98 V and resistors and capacitors
low. Mismatch figures come from 30 fixed-seed samples at tt.

Interface to the ADC
--------------------

Track is clk high and hold is clk low. The ADC samples vout at the rising clk that ends a hold, and vout stays
held for at least 1 ns after that edge before it returns to vcm for the next track. vout is still slewing and
settling for a few hundred ns after hold starts (see the settling plot), so no earlier edge is a sampling
instant.

::

    clk      ____/‾‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾‾‾
                 |    track    |    hold    |    track    |    hold    |
    vout     ~~~~~ vcm ~~~~~~~~ \_ settles _/ vcm ~~~~~~~~~ \_ settles _/
    ADC samples vout                        ^                          ^
    ADC array     connected     | off 20 ns |  disconnected, converts  |
    valid    ______________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___ (test samples only)

The ADC disconnects its 2 pF array in track while it converts, and may connect it again, holding the previous
sample's charge, from 20 ns after the falling clk until the rising clk at which it samples. Connected earlier,
it would share its charge through the autozero switch into the sampled node.

In test mode a rising edge on test, synchronised to clk, starts one sequence: the next three samples take
ground, the reference and the input. valid is high through the hold of each of them and still high at the
rising clk that ends it, and low at every other rising clk. Test edges are ignored until the sequence ends,
and before the third falling clk after rst_n rises. A low rst_n returns the sequencer to normal mode with
valid low. The selects change only at the start of hold and reach the switches through latches that are open
in hold, so a test edge never cuts a track short.

After power-up the first enabled sample is the one after the first hold and track of the running clock, so the
ADC must discard the samples of the first two clock periods.

Electrical characteristics
--------------------------

.. characteristics:start

Written by tools/datasheet_table.py from `signoff run signoff/sampler.toml` on the tree of commit b79a293.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - From
   * - Settling error at the end of hold
     - full-scale step, 1 MS/s
     - 0.0372
     - 0.0372
     - 0.1084
     - mV
     - transistors, extracted switch core
   * - Settling error, ADC array switched
     - 0 V then 3.47 V
     - 0.0381
     - 0.0381
     - 0.1109
     - mV
     - transistors, extracted switch core
   * - INL, input-referred
     - 33 levels, 0 to 3.3 V
     - 0.0334
     - 0.0334
     - 0.2213
     - mV
     - transistors, extracted switch core
   * - Noise, input-referred rms
     - 105 C, kT/C and .noise estimate
     - 280.8
     - 307.1
     - 349.1
     - uV
     - transistors, extracted switch core
   * - SNDR
     - 3.0 Vpp, 244.87 kHz, 1 MS/s
     - 69.72
     - 72.25
     - 73.7
     - dB
     - model, parameters from block runs
   * - Model against transistors
     - settled output, five levels
     - 0.1134
     - 0.1857
     - 0.3949
     - mV
     - model and transistors
   * - Offset, input-referred
     - 
     - -18.95
     - -6.493
     - 8.363
     - mV
     - transistors, extracted switch core
   * - Gain error
     - 
     - -0.1478
     - -0.02728
     - -0.02622
     - %
     - transistors, extracted switch core
   * - Offset over mismatch
     - 30 samples at tt
     - -13.32
     - 
     - 0.2489
     - mV
     - transistors, extracted switch core
   * - Gain error over mismatch
     - 30 samples at tt
     - -0.07828
     - 
     - 0.00522
     - %
     - transistors, extracted switch core
   * - Held output against the ideal line
     - five levels and the test samples
     - 1.255
     - 2.318
     - 7.078
     - mV
     - transistors, extracted switch core
   * - Supply power
     - 1 MS/s
     - 0.3544
     - 0.3544
     - 0.3544
     - mW
     - transistors, extracted switch core
   * - Start-up
     - supply ramp, 3.3 V at the input
     - 2
     - 2
     - 2
     - cycles
     - transistors, extracted switch core
   * - vout held after the sampling clk edge
     - 
     - 3.14
     - 4.885
     - 9.317
     - ns
     - transistors, clock generator
   * - Input switch on-resistance
     - 0 to 3.47 V
     - 415.7
     - 439.6
     - 754.7
     - Ohm
     - transistors, extracted switch core
   * - Phase margin in hold
     - 
     - 72.53
     - 79.11
     - 88.7
     - deg
     - transistors, amplifier and attenuator
   * - Phase margin in track
     - 
     - 64.12
     - 72.54
     - 85.26
     - deg
     - transistors, amplifier and attenuator
   * - Largest 5 V device pair voltage
     - 1.98 V supply, 3.47 V in
     - 5.135
     - 5.191
     - 5.255
     - V
     - transistors, extracted switch core
   * - Largest 1.8 V device pair voltage, held 1 ns
     - 1.98 V supply, 3.47 V in, track_hold
     - 1.98
     - 1.98
     - 1.98
     - V
     - transistors, extracted switch core
   * - Largest 1.8 V device pair voltage, held 1 ns
     - 1.98 V supply, test sequence
     - 2.224
     - 2.397
     - 2.397
     - V
     - transistors, sequencer in kit cells
   * - Input current, average
     - largest of 0 to 3.47 V
     - 6.381
     - 7.101
     - 7.99
     - uA
     - transistors, extracted switch core
   * - Input current in hold
     - largest of 0 to 3.47 V
     - 0.012
     - 0.0469
     - 4.304
     - nA
     - transistors, extracted switch core

.. characteristics:end

Input current
-------------

The input is a switched-capacitor load. Each track connects Cs, which the hold before left at vref, and the
input switch's own p-well, boost bottom plate and gate drive, which the hold left at ground, so every period
draws a charge from the source. The average current over a period therefore grows with the input, almost as
if a capacitor of 2.2 to 2.7 pF (over the corners) were charged from 0.52 to 0.60 V to the input once a
period. In hold the switch is off and only junction and switch leakage flow, a few nA at most at 105 C.

The input_current bench (benches/input_current.sp) drives the input from 1 kOhm and reads the current with a
0 V source in series with the bench's source, so that nA are resolved. It holds each input level for two
periods, and both figures are taken in the second, because the step into a level charges the filter
capacitor in the first. The average is the mean over that whole period, and the hold current the mean over
the last 200 ns of the hold in it. Current into vin is positive. The largest magnitude of each is judged by
the own rows input_current_average and input_current_hold at every corner.

.. input-current:start

Written by tools/datasheet_table.py from the input_current bench of `signoff run signoff/sampler.toml` on the tree of commit b79a293.

.. list-table:: Average over a period (uA)
   :header-rows: 1

   * - Input (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0
     - -1.366
     - -1.615
     - -1.533
     - -1.152
   * - 1.65
     - 2.694
     - 2.864
     - 3.052
     - 2.467
   * - 3.3
     - 6.69
     - 7.325
     - 7.531
     - 6.015
   * - 3.47
     - 7.101
     - 7.782
     - 7.99
     - 6.381

.. list-table:: Last 200 ns of hold (nA)
   :header-rows: 1

   * - Input (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0
     - -0.0051
     - -0.0076
     - -0.2642
     - -1.396
   * - 1.65
     - 0.0229
     - 0.0034
     - 1.788
     - 2.945
   * - 3.3
     - 0.0444
     - 0.0115
     - 2.035
     - 4.167
   * - 3.47
     - 0.0469
     - 0.012
     - 2.063
     - 4.304

.. input-current:end

Main curves
-----------

.. image:: held_error.png

Held-output error against the ideal line over a 33-level input staircase at each corner (transistors,
extracted switch core). The error at the reference (1.65 V) is the output offset, and the slope is the gain
error.

.. image:: settling.png

vout in the hold after a full-scale input step from 0 to 3.3 V at each corner, against its value at the end
of that hold. The dashed line is the 0.54 mV limit of the settling row.

.. image:: on_resistance.png

On-resistance of the input switch in track against the input, from the model bench's run of the extracted
switch core at each corner, in the first track after 0 V samples, where the drive is least. It rises with the
input because the boost capacitor shares its charge with the gate and the parasitics of the boost node, so
the drive falls as the input rises.

.. image:: spectrum.png

Spectrum of the model's held output for a 3.0 Vpp sine of 1003 cycles in 4096 samples at 1 MS/s (tt). The
floor is the model's input-referred noise, and the largest spur is the second harmonic near 490 kHz.

The plots are drawn by tools/datasheet_plots.py from the run folders of the sign-off run named on each.

Model against transistors
-------------------------

The real-number model (model/track_hold.sv) takes its on-resistance, capacitances, amplifier gain, bandwidth,
slew, offset and noise from block simulations at each corner, with the extracted switch core. The `model`
bench compares it with the transistors at five input levels (the model_agreement row, and at tt with the
defaults written in the file, the model_defaults_agreement row) and gives the SNDR row from a 4096-sample
sine. `make model-check` runs the transistors themselves on a 64-sample coherent sine at tt (15 cycles) and
the model on the same input and sampling instants. On the tree of commit 45740ea it read:

.. list-table::
   :header-rows: 1

   * - Run
     - SNDR
     - Distortion at the output
   * - Transistors (no device noise in transient)
     - 88.41 dB
     - 13.4 uV rms
   * - Model without its noise
     - 89.23 dB
     - 12.2 uV rms
   * - Model with its noise
     - 72.29 dB
     -

.. image:: bsw_core_layout.png

The drawn core of the bootstrapped switch (make layout, picture by tools/layout_png.py).

Area
----

Only the core of the bootstrapped switch is drawn: 13,101 um^2 for each of the two instances (input and
reference switch), from the layout check of signoff/bsw.toml in the sign-off run of commit 4b37f85. The other blocks are schematics, so the macro's
area is not known yet.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Input vin, steady, with vdd up to 1.98 V
     - -0.05
     - 3.7
     - V
   * - Supply vdd
     -
     - 1.98
     - V

The input ratings come from runs of the whole macro with the supply at 1.98 V and the input held at one
level from 1 kOhm, sampled for four periods at tt, ss_cold and ff_hot (`make absmax`, recorded with the runs
outside CI). A level is rated when every run at it keeps every junction within 0.3 V of forward bias, every
5 V device pair within 5.5 V and every 1.8 V device pair within 1.98 V for 1 ns or longer, from the end of
the second period on, and holds the output within 25 mV of the ideal line. These are the rules of the stress
rows. The supply is rated at the 1.98 V that the 1.8 V devices allow, and no run went beyond it.

Above the range the boosted gate of the input switch sits about one supply above the input. At 3.8 V it
puts 5.56 V across the drain and gate of the gate pull-down at ss_cold, while tt and ff_hot stay below 5.5 V.

Below the range the deep n-well and the boost bottom plate of the input switch follow the input below
ground, and at each hold entry the bottom plate dips further for a few ns. At -0.1 V that forward-biases the
source junction of the pg pull-down on the bottom plate by 0.33 V at ff_hot, and at -0.2 V by 0.36 and
0.39 V at ss_cold and tt. At -0.2 V at ff_hot and at -0.3 V at tt and ss_cold ngspice stops with a time step
too small within the first 35 ns, at the junction knees of the kit's diodes where ngspice 45 computes the
sidewall charge wrongly, so what the macro does there is not known from simulation. At ff_hot -0.3 V runs to
the end with 0.48 V of forward bias on the pg pull-down.

The held output stays within 6.6 mV of the ideal line at every level that runs to the end, -0.3 V and
3.8 V included, so the ratings are set by the devices and junctions, not by clipping. The ratings are for a
steady input. Input edges past the range, the supply below 1.98 V and ss_hot were not run.

Caveats
-------

- Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so
  the figure adds the frozen kT/C charge on the sampling node to .noise runs of the track and hold networks.
  The hold term is integrated from 1 Hz although a hold lasts 500 ns, which makes the figure conservative.
- The power-up junction row of the project stands open in signoff/pending. With the supply off and the input
  present, the floating wells of the switches sit up to 0.45 V forward at -40 C (picoamperes). While the
  supply ramps, the turn-on kick of each switch lifts the gate of its top-plate PMOS above a boost node that
  no precharge has charged yet, by up to 0.96 V for a few tens of ns at ss, -40 C, and the first turn-on of
  the reference switch finds its boost capacitor at about 0.8 V. The other whole-circuit runs are judged from
  2 us on, after the first turn-ons, for that reason.
- The test-mode sequencer, built of the kit's standard cells, misses the 1.8 V device limit at 1.98 V supply.
  Where two devices of a kit cell are in series, the node between them floats once both are off, and an edge
  on one of their gates couples it 0.3 to 0.4 V past the rail, where it stays for the rest of the clock phase
  at low temperature. The device between that node and the output then holds up to 2.4 V (own row
  ``seq_stress_1v8``, pending), and the node's junction sits up to 0.49 V forward. Every flip-flop and latch of
  the kit's library does the same when run alone, so no choice of kit cells meets the limit. Every device of
  track_hold stays within it.
- The p-well diodes of the switch and the autozero switch use the kit's pw2dn_noresistor card, because ngspice
  cannot run the pw2dn card with its series resistance of a few picoohms.
