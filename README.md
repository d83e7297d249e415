# bakstep-sampler

A track-and-hold macro in SKY130 for the 10-bit, 1 MS/s monitor ADC of an optical-link transceiver. It samples
nodes from 0 to 3.3 V while running from a single 1.8 V supply (1.62 to 1.98 V, -40 to 105 C), and hands the
SAR converter a held copy at one third of the input, referred to a 1.65 V reference:

    vout = vdd/2 + (vin - 1.65 V)/3

The input passes the supply, so the input switch is a 5 V NMOS in an isolated p-well over deep n-well whose
gate is lifted to the input plus the supply by a precharged MIM capacitor, after Aksin, Al-Shyoukh and
Maloberti, "Switch Bootstrapping for Precise Sampling Beyond Supply Voltage" (IEEE JSSC, 2006), Section III.
Its p-well is grounded in hold and follows the lower terminal in track, so every junction stays reverse-biased.
A bottom-plate sampled 1 pF capacitor then gives its charge to a 3 pF feedback capacitor around a two-stage
Miller amplifier.

## Block diagram

    vin  --[filter]--[bsw xin,  en_in, p1]--+
    vref ------------[bsw xref, en_ref, p2]--+-- top --||-- vx --+------||------+-- vout (2 pF SAR array)
    vss  ------------[S_gnd,    en_gnd    ]--+     Cs 1 pF       |   Cf 3 x 1 pF  |
                                                                 +--[S_az, p1e]---+
                                                                 +-- amp(-)   out +
                                                        vcm ------- amp(+)    vbn -- bias -- ibias
    clk, sel_in, sel_gnd, sel_ref -- cgen -- en_in, en_gnd, en_ref, p1e, p1e_b, p1, p2

Track is clk high and hold is clk low. In track S_az shorts Cf and the amplifier sits in unity gain, so vx
and vout rest at vcm plus the offset. The falling p1e opens S_az and takes the sample on vx. In hold the
reference switch moves the top plate of Cs to vref, and Cs pushes its charge onto Cf. The selects pick the
input, ground or the reference for the next sample, and cgen passes them on only while p2 is high.

The input filter (about 2 kOhm of high-resistance poly and a 1.8 pF MIM) slows a full-scale input edge to a
few ns at the switch, so that the p-well and the nodes on the boost n-well follow it. After power-up cgen
holds every enable low until a p2 and the next p1 have passed, while the precharge of each switch is clocked
from its own phase, so the first turn-on finds the boost capacitors charged.

| cell | ports | contents |
|---|---|---|
| bsw | in out en ck vdd vss | upper level: bsw_ctl, bsw_core and the kit's well diodes at the drawn areas; ck is the phase that clocks its precharge |
| bsw_core | in out pw pre pre_b hold_b hold_g hold_w kick_b vdd vss | every device above vdd, drawn: 5 V switch, boost MIM, clock doubler and precharge, level shifter with turn-on kick, cross-coupled p-well ties with lifted gates, p-well, gate and bottom-plate holds |
| bsw_ctl | en ck pre pre_b hold_b hold_g hold_w kick_b vdd vss | 1.8 V timing logic and slow delay that order the phases of the core |
| atten | top vx vout p1e p1e_b en_gnd vdd vss | Cs, Cf as three MIM units, S_az (lvt transmission gate, each half in its own well, on vout in track and on its rail in hold), S_gnd (5 V NMOS) |
| amp | inp inn out vbn vdd vss | NMOS lvt input pair, PMOS mirror, PMOS second stage, 10 pF Miller MIM with a high-poly nulling resistor |
| bias | ibias vbn vdd vss | diode-connected NMOS for the 10 uA bench current, filtered |
| cgen | clk sel_in sel_gnd sel_ref en_in en_gnd en_ref p1e p1e_b p1 p2 vdd vss | nonoverlap generator, select latches open only in p2, power-up hold-off, thick-oxide delay stages and p1e, p1e_b and en_gnd drivers |
| track_hold | vin vref vcm ibias clk sel_in sel_gnd sel_ref vout vdd vss | the macro with its input filter, and 20 fF estimated wiring on each net between blocks |

The clock, the 10 uA bias current, the 1.65 V reference and vcm = vdd/2 come from outside the macro. The
selects come from the test-mode sequencer described below.

## Layout

Only the core of the bootstrapped switch (bsw_core) is drawn. layout/bsw_core.tcl places the kit's own Magic
device generators from one table and wires them with straight rectangles, and `make layout` writes
build/layout/bsw_core.gds in about a second. The NMOS on the p-well share one isolated p-well over a deep
n-well on in, inside a substrate guard ring on vss. The PMOS on the boost node share one n-well on bt, and
the boost capacitor and the other MIM capacitors sit in a row beside the devices. Every net has its own
metal3 track, on which ports and probed inner nodes are labelled, so benches can still read nodes such as
v(xsw.xcore.bt).

![Drawn switch core](doc/bsw_core_layout.png)

The picture is redrawn by `$PYTHON_EXE tools/layout_png.py` after `make layout`.

Magic does not extract well diodes, so bsw keeps the kit's pw2dn and ps2dn diodes outside the drawn cell at
the drawn sizes:

| junction | area | perimeter |
|---|---|---|
| p-well to deep n-well (inside the n-well ring) | 624.02 um^2 | 102.38 um |
| deep n-well to substrate | 733.72 um^2 | 110.62 um |

They must be updated whenever the layout script moves the p-well. Every bench of signoff/sampler.toml
simulates the extracted core (capacitance only), and signoff/bsw.toml checks DRC, LVS and the core's own
on-resistance at 3.47 V on its own.

## Interface to the ADC

- The ADC samples vout at the rising edge of clk, the end of hold. vout stays held for at least 1 ns after that
  edge at every corner (own row `hold_after_clk`), then returns to vcm for track.
- vout is still slewing for a few hundred ns after hold starts, so no edge early in hold is a sampling
  instant. The valid output of the test-mode sequencer qualifies the sample taken at the next rising clk; it
  is not a strobe.
- The ADC disconnects its 2 pF array in track while it converts, and may connect it again, holding the
  previous sample's charge, from 20 ns after the falling clk until the rising clk at which it samples. Connected
  before p1e falls, it would share its charge through S_az into the sampled node. The own row `settling_sar`
  and the switched-array case of the stress and junction runs hold the macro to this, with a 0 V sample
  followed by 3.47 V.
- After power-up the first enabled sample is the one after the first p2 and p1 of the running clock, so the
  ADC must discard the samples of the first two clock periods.

## Test-mode sequencer

rtl/seq.sv drives the three selects of cgen. In normal mode sel_in is high and every sample takes the input. A
rising edge on test starts a sequence, in which the next three samples take ground, the reference and the
input, and valid marks each of them for the ADC.

| port | direction | function |
|---|---|---|
| clk | in | the macro's clock, high in track |
| rst_n | in | reset, active low |
| test | in | a rising edge starts a sequence |
| sel_in, sel_gnd, sel_ref | out | to cgen, exactly one high |
| valid | out | high at the rising clk at which the ADC takes a sample of the sequence |

Every flop is clocked on the falling clk, the start of hold, so the selects never change while p1 is high. A
select set there passes cgen's latches while p2 is high and decides the sample of the next track, which is
held in the hold after it. valid therefore follows the state one period late. With test rising a quarter
into the track of period 4:

| falling clk at period | selects set | sample held in that hold | valid at the rising clk that ends it |
|---|---|---|---|
| 6.5 | ground | input | low |
| 7.5 | reference | ground | high |
| 8.5 | input | reference | high |
| 9.5 | input | input of the sequence | high |
| 10.5 | input | input | low |

test passes a two-flop synchroniser, so the ground select is set at the third falling clk after the rise,
and test must stay high for at least one period to be seen. A test that stays high gives one sequence. An
edge that comes while a sequence runs, or in the period after valid falls, is dropped, and so is a test that
is already high when reset is released.

rst_n clears every flop at once, with or without a clock, to normal mode with valid low. Its release passes
a two-flop synchroniser and takes effect at the second falling clk after rst_n rises. Because the assertion
is asynchronous it can move the selects in track, but cgen's latches are closed then and pass the
normal-mode selects at the next p2.

`make seq-bench`, the bench `seq` of signoff/sampler.toml, compiles the sequencer with the real-number
model (model/track_hold.sv) in Icarus Verilog and runs each case of tests/cases/seq.cases, one a line, then
the reset test. The case bench (benches/seq_tb.sv) checks:

| check | when |
|---|---|
| selects one-hot and known | after every change and at every clk edge |
| selects and valid change only at a falling clk or at the assertion of rst_n | every change |
| held output on the line whose select was latched at the previous rising clk | every rising clk from the fourth |
| valid high for the ground, reference and input samples of a sequence and low otherwise | every rising clk |
| the valid samples held on the ground, reference and input lines in that order, three in a row | every sequence |
| ground selected one to four periods after a test rise | every sequence |
| complete sequences as many as the case expects | end of each case |
| normal mode while rst_n is low | every rising clk |

A held output must lie within 25 mV of vcm + (x - vref)/3, the offset, gain error and noise that the
specification allows the model. With the model's defaults the largest error was 0.31 mV. The reset test
(benches/seq_reset_tb.sv) counts x or z outputs 1 ns after rst_n falls with no clock edge yet, with clk
unknown and test floating, and 1 ns after every clk edge through releases in track and in hold and a reset
in mid-sequence. The planted fault tests/faults/valid_late.patch delays valid by one period and must fail
the row seq_bench.

## Real-number model

model/track_hold.sv models the macro in SystemVerilog for logic benches and for the SNDR row. It has the
macro's signal ports, with the supply, ground and bias left out:

| port | direction | type | meaning |
|---|---|---|---|
| vin, vref, vcm | input | real | input, reference and output common mode (V) |
| clk | input | logic | high is track, low is hold |
| sel_in, sel_gnd, sel_ref | input | logic | one-hot source of the next sample, latched while clk is low |
| vout | output | real | held output (V) |

In track the top plate follows the selected source. For the input we step the ladder of the source
resistance, the input filter and the switch exactly for an input held over each step (2 ns), with the
on-resistance interpolated from its table at the filter node. The falling clk freezes the top plate and adds
one Gaussian sample of the input-referred noise, drawn with $dist_normal from the SEED parameter, so a run
repeats exactly. In hold vout moves towards

    vout = vcm + OFFSET + (vtop - vref) CS/CF / (1 + 1/(A0 beta)),   beta = CF/(CS + CF + CP)

at no more than SLEW, otherwise with the time constant 1/(2 pi GBW beta). In track it returns to
vcm + OFFSET with the unity-gain time constant. A ground sample settles the top plate to 0 V through R_GND,
and a reference sample to vref through the switch. With no select high, the top plate keeps vref from the
hold before, so the sample reads vcm + OFFSET.

The defaults are the tt figures of the model bench. At every corner that bench takes the parameters from runs
of the blocks alone, with the extracted switch core:

| parameter | tt | unit | run |
|---|---|---|---|
| RON_0 to RON_6 | 351 to 447 | Ohm | benches/model_ron.sp: drop across the clocked switch with and without 20 uA, at 0 to 3.3 V in steps of 0.55 V |
| CS, CF, CP | 999, 2997, 56 | fF | benches/noise.sp: copy of atten in hold at its operating point; CP adds the 20 fF vx wire |
| NOISE_RMS | 261 | uV | benches/noise.sp through measure.noise, at the corner's own temperature |
| A0 | 4155 | | benches/model_loop.sp: amplifier held by a servo at vdd/2 and 0.55 V either side, gain across that swing |
| GBW | 8.05 | MHz | benches/model_loop.sp: crossing of the hold loop gain (Tian), divided by beta |
| OFFSET, SLEW | -1.15, 6.08 | mV, V/us | benches/model_offset.sp: cgen, atten and amp clocked with vref on the top plate, then holds that move vout by 0.55 V up and down; the slower slope from 30 % to 70 % |
| R_SOURCE, R_FILTER, C_FILTER | 1, 2, 1.8 | kOhm, kOhm, pF | the bench source and the filter of cells/track_hold.spice |
| C_TOP, R_GND | 0.1, 500 | pF, Ohm | estimates |

We take A0 from the servo because the held outputs sit 0.55 V either side of vcm, where the gain is lower
than at the centre. The loop gain at 1 Hz of an AC run with vx held through 1 TOhm, as in benches/loop.sp,
gave an A0 of about 21000 at ff_hot against 1000 from the servo, and the model then missed the transistors
by 1.11 mV. In that operating point the leakage of vx puts vout about 0.5 V away from vx at 105 C.

The `model` bench (measure/model.py) then runs the model in Icarus and the whole circuit (benches/track.sp) at
0, 0.825, 1.65, 2.475 and 3.3 V and prints the largest difference of the held outputs as `agree_mv`. It runs
the model on a 3.0 Vpp sine of 1003 cycles in 4096 samples and prints `sndr_db`, with `snr_db`, `thd_db`
and the rms noise and distortion at the output from the FFT bins. The bench costs about 130 CPU-seconds a
corner, most of it in the whole-circuit run and the noise bench.

`make model-check` runs the whole circuit on a sine of 15 cycles in 64 samples at tt (about 7 minutes) and
prints its SNDR beside the model's on the same input and sampling instants, with and without the model's
noise. The transistor run has no noise, so it compares with the noiseless figure. On the tree of commit
45740ea it read 88.4 dB for the transistors and 89.2 dB for the model without noise, with 13.4 and 12.2 uV
rms of distortion at the output. With its noise the model read 72.3 dB.

## Results

<!-- results:start -->
Written by tools/readme_table.py from `signoff run signoff/sampler.toml` of 2026-12-25 11:07 UTC on the tree of commit 2624243, verdict OPEN. Every figure is from transistor-level netlists: the switch core (bsw_core) drawn and extracted with capacitance only, every other block schematic with estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output at the end of hold against its final value after a full-scale input step at 1 MS/s, up and down; the final value is the worse of the value held five periods later and the same sample with track and hold stretched (transistors, extracted switch once drawn) | at most 0.54 | 0.1083 | mV | ss_hot | 0.0391 | 0.1083 | met on the schematic |
| input-referred INL over 33 levels from 0 to 3.3 V after end-point correction (transistors) | at most 3.2 | 0.2002 | mV | ss_hot | 0.0347 | 0.2002 | met on the schematic |
| input-referred rms noise at 105 C, estimated from kT/C and .noise (transistors) | at most 500 | 348.73 | uV | ff_hot temp=105 | 288.74 | 348.73 | met on the schematic |
| input-referred offset before trim, every mismatch sample (transistors) | at least -50, at most 50 | -15.379 | mV | tt sample 18 | -15.379 | 7.4175 | met on the schematic |
| gain error against 1/3 before trim, every mismatch sample (transistors) | at least -1, at most 1 | -0.06548 | % | tt sample 14 | -0.06548 | 0.0406 | met on the schematic |
| input-referred offset before trim at every corner, nominal devices (transistors) | at least -50, at most 50 | -12.862 | mV | ff_hot | -12.862 | 9.102 | met on the schematic |
| gain error against 1/3 before trim at every corner, nominal devices (transistors) | at least -1, at most 1 | -0.14866 | % | ff_hot | -0.14866 | -0.02669 | met on the schematic |
| largest instantaneous terminal-pair voltage of any 5 V device at 1.98 V supply and 3.47 V input (transistors, extracted switch once drawn) | at most 5.5 | 5.2445 | V | ss_cold vdd=1.98 vin_max=3.47 | 5.1059 | 5.2445 | met |
| largest terminal-pair voltage that any 1.8 V device holds for 1 ns or longer, at 1.98 V supply and 3.47 V input (transistors, extracted switch once drawn) | at most 1.98 | 1.98 | V | tt vdd=1.98 vin_max=3.47 | 1.98 | 1.98 | met |
| SNDR for a 3.0 Vpp, 245 kHz input at 1 MS/s (model) | at least 60 |  | dB |  |  |  | not measured |
| supply power while sampling at 1 MS/s (transistors) | at most 0.9 | 0.35453 | mW | tt | 0.35453 | 0.35453 | met on the schematic |
| input-referred INL, stretch goal (transistors) | at most 1.6 | 0.2002 | mV | ss_hot | 0.0347 | 0.2002 | met on the schematic (stretch) |
| SNDR, stretch goal (model) | at least 64 |  | dB |  |  |  | not measured (stretch) |
| largest held-output error against the ideal line at five input levels, output-referred (transistors, whole circuit) | at most 25 | 1.2897 | mV | tt | 1.2897 | 1.2897 | met on the schematic |
| largest held-output error against the ideal line at five input levels, output-referred (transistors, whole circuit) | at most 25 | 5.0654 | mV | ff_hot | 0.4522 | 5.0654 | met on the schematic |
| amplifier phase margin in the hold loop with its real load (transistors) | at least 60 | 72.855 | deg | ff_hot | 72.855 | 88.74 | met on the schematic |
| amplifier phase margin in the unity-gain track loop with its real load (transistors) | at least 60 | 64.994 | deg | ff_hot | 64.994 | 85.984 | met on the schematic |
| clock cycles after a supply ramp from all nodes at 0, with 3.3 V already at the input, until every held sample is within 1 mV of the last of 12; the period count plus one if the last is not within 25 mV of the ideal line (transistors, whole circuit) | at most 3 | 3 | cycles | ss_cold | 2 | 3 | met on the schematic |
| largest difference of settled output between the model and the transistors at five input levels | at most 1 |  | mV |  |  |  | not measured |
| failed checks of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| sequencer outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the sequencer after the stock sky130hd flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the sequencer at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the sequencer at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| largest forward bias of any junction of the macro at the corner's own supply, with full-scale input edges in track and in hold from 50 Ohm | at most 0.3 | 0.2796 | V | ss_cold | 0.2376 | 0.2796 | met |
| settling as in the settling row, 0 V then 3.47 V, with the ADC's 2 pF array disconnected in track and connected again 20 ns after the falling clk holding the previous sample's charge | at most 0.54 | 0.2352 | mV | ss_hot | 0.0358 | 0.2352 | met on the schematic |
| largest terminal-pair voltage that any 1.8 V device holds for 1 ns or longer, with the input edges of the junction row | at most 1.98 | 1.98 | V | ff_hot | 1.7775 | 1.98 | met |
| largest instantaneous terminal-pair voltage of any 5 V device, with the input edges of the junction row | at most 5.5 | 5.1816 | V | ss_cold | 4.9433 | 5.1816 | met |
| largest forward bias of any junction of the macro at 1.98 V supply with 0 and 3.47 V steady input | at most 0.3 | 0.2838 | V | ss_cold vdd=1.98 vin_max=3.47 | 0.2553 | 0.2838 | met |
| largest forward bias of any junction of the macro from a supply ramp with all nodes at 0 and 3.3 V already at the input, over the whole run | at most 0.3 | 0.8665 | V | ss_cold | 0.6746 | 0.8665 | missed |
| largest terminal-pair voltage that any 1.8 V device holds for 1 ns or longer over the power-up run | at most 1.98 | 2.0672 | V | ff_hot | 1.7745 | 2.0672 | missed |
| largest instantaneous terminal-pair voltage of any 5 V device over the power-up run | at most 5.5 | 4.9431 | V | ff_hot | 4.4731 | 4.9431 | met |
| bootstrapped switch on-resistance, worst of 0, 1.65, 3.3 and 3.47 V in | at most 1000 | 767.42 | Ohm | ss_hot | 419.22 | 767.42 | met on the schematic |
| gate drive 20 ns after enable against its final value, worst of seven input levels | at most 5 | 0.73762 | % | ss_cold | 0.46798 | 0.73762 | met on the schematic |
| largest forward bias of any junction of the switch pair over its turn-on and hold-entry steps at seven input levels | at most 0.3 | 0.2823 | V | ss_cold | 0.2587 | 0.2823 | met on the schematic |
| autozero switch on-resistance, worst from 0.5 to 1.3 V | at most 1000 | 209.02 | Ohm | ss_cold | 105.03 | 209.02 | met on the schematic |
| longest time two enables are high together | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| p1e falls before p1 | at least 1 | 2.677 | ns | ff_hot | 2.677 | 8.979 | met on the schematic |
| p2 rises after p1 falls | at least 2 | 4.315 | ns | ff_hot | 4.315 | 10.653 | met on the schematic |
| p2 falls before p1 rises | at least 2 | 4.999 | ns | ff_hot | 4.999 | 11.903 | met on the schematic |
| vout held after the rising clk at which the ADC samples it: clk at vdd/2 to p2 falling or p1e rising | at least 1 | 3.1397 | ns | ff_hot | 3.1397 | 9.317 | met on the schematic |
| noise integration of the noise bench against kT/C on an RC case | at most 2 | 0.0614 | % | tt temp=105 | 0.0614 | 0.0614 | met |
| frozen vx charge as the noise bench forms it, against kT times the vx capacitance on a passive network | at most 2 | 0.0431 | % | tt temp=105 | 0.0431 | 0.0431 | met |
<!-- results:end -->

## Getting started

The project needs ngspice (45), Magic, Icarus Verilog, Python 3 with numpy and pytest, GNU make, the SKY130
PDK under `$PDK_ROOT/sky130A`, and `signoff`, the sign-off command of this machine, which supplies the models
and corners to every bench and judges every figure against the specification's locked limits. Only SIGNOFF PASS,
the last line of a `signoff run`, is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

    make run        # five input levels, a ground and a reference sample at tt: held outputs against the ideal line
    make layout     # the drawn switch core into build/layout
    make check      # unit tests, the layout, signoff run on signoff/sampler.toml and signoff/bsw.toml, open items
    make crossings  # outside CI: each block's shortest bench at the crossings of the ranges
    make mismatch   # outside CI: settling, INL and S_az injection over 10 mismatch samples
    make powerup    # outside CI: power-up with a 20 us supply ramp and with the clock 5 us late
    make seq-bench  # the sequencer cases around the real-number model and the reset test, in Icarus
    make model-check # outside CI: the transistors and the model on the same 64-sample sine at tt

`make check` is the test command that CI runs (`.ci/run` installs the Python packages first). The CI run of
commit 2624243, in a fresh clone with an empty HOME, took 24 minutes on 8 cores and 156 CPU-minutes, over the
20 minutes that leave room for the model and the sequencer within the specification's aim of 30 (see
signoff/pending). The whole circuit with the extracted switch core costs 8.4 CPU-seconds a simulated
microsecond (the track bench at tt, 67 s for 8.01 us, run alone with ngspice on the CI's deck).
`signoff sim signoff/sampler.toml BENCH --corner CORNER` runs one bench at one corner while working.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| layout/ | the script that draws the switch core |
| crossings/, mismatch/, powerup/ | configurations of the runs made outside CI, recorded in doc/crossings.rst |
| rtl/ | the test-mode sequencer in SystemVerilog |
| model/ | the real-number model of the macro and its Icarus testbenches |
| model_check/ | configuration of `make model-check` |
| benches/ | ngspice testbenches, one a row, the fixture that wraps track_hold in its bench sources, and the sequencer's Icarus benches |
| measure/ | Python measurements run after the benches: held samples, settling, INL, offset and gain, start-up, power, noise, device stress, the sequencer bench, and the model's parameters and figures |
| signoff/ | the configuration, the locked limits of the specification and the pending list |
| tests/ | unit tests of the measurements, the sequencer cases in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, design failures, the runs made outside CI, and the layout picture |
| tools/ | the script that copies the table of results into this file, and the one that draws the layout picture |
