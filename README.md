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

    vin  --[bsw xin,  en_in ]--+
    vref --[bsw xref, en_ref]--+-- top --||-- vx --+------||------+-- vout (2 pF SAR array)
    vss  --[S_gnd,    en_gnd]--+     Cs 1 pF       |   Cf 3 x 1 pF  |
                                                   +--[S_az, p1e]---+
                                                   +-- amp(-)   out +
                                          vcm ------- amp(+)    vbn -- bias -- ibias
    clk, sel_in, sel_gnd, sel_ref -- cgen -- en_in, en_gnd, en_ref, p1e, p1e_b

Track is clk high and hold is clk low. In track S_az shorts Cf and the amplifier sits in unity gain, so vx
and vout rest at vcm plus the offset. The falling p1e opens S_az and takes the sample on vx. In hold the
reference switch moves the top plate of Cs to vref, and Cs pushes its charge onto Cf. The selects pick the
input, ground or the reference for the next sample, and cgen passes them on only while p2 is high.

| cell | ports | contents |
|---|---|---|
| bsw | in out en vdd vss | bootstrapped 5 V switch, boost MIM, clock doubler, p-well and bottom-plate switches, level shifter with turn-on kick, well diodes |
| atten | top vx vout p1e p1e_b en_gnd vdd vss | Cs, Cf as three MIM units, S_az (lvt transmission gate), S_gnd (5 V NMOS) |
| amp | inp inn out vbn vdd vss | NMOS lvt input pair, PMOS mirror, PMOS second stage, 10 pF Miller MIM with a high-poly nulling resistor |
| bias | ibias vbn vdd vss | diode-connected NMOS for the 10 uA bench current, filtered |
| cgen | clk sel_in sel_gnd sel_ref en_in en_gnd en_ref p1e p1e_b vdd vss | nonoverlap generator, select latches open only in p2 |
| track_hold | vin vref vcm ibias clk sel_in sel_gnd sel_ref vout vdd vss | the macro, with 20 fF estimated wiring on each net between blocks |

The clock, the 10 uA bias current, the 1.65 V reference and vcm = vdd/2 come from outside the macro. The
test-mode sequencer, the real-number model and the drawn switch are not built yet (see signoff/pending).

## Interface to the ADC

- The ADC samples vout at the rising edge of clk, the end of hold. vout stays held for at least 1 ns after that
  edge at every corner (own row `hold_after_clk`), then returns to vcm for track.
- vout is still slewing for a few hundred ns after hold starts, so no edge early in hold is a sampling
  instant. The valid output of the test-mode sequencer, when built, qualifies the sample taken at the next
  rising clk; it is not a strobe.
- The 2 pF SAR array may be connected or disconnected at any time. With 0.2 pF on vout through a whole run, vx
  stayed inside the rails at both supply extremes (the run is named in the design review, R-2).

## Results

<!-- results:start -->
<!-- results:end -->

## Getting started

The project needs ngspice (45), Python 3 with numpy and pytest, GNU make, the SKY130 PDK under
`$PDK_ROOT/sky130A`, and `signoff`, the sign-off command of this machine, which supplies the models and
corners to every bench and judges every figure against the specification's locked limits. Only SIGNOFF PASS,
the last line of a `signoff run`, is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

    make run      # five input levels, a ground and a reference sample at tt: held outputs against the ideal line
    make check    # unit tests of the measurements, then signoff run on signoff/sampler.toml, then the open items

`make check` is the test command that CI runs (`.ci/run` installs the Python packages first). The CI run of
commit 45a5dd1 took 56 minutes on 8 cores and 207 CPU-minutes, against the architecture's 25 minutes and 100
CPU-minutes: the junction run at ss_cold never finishes and holds the run until the sign-off's 30-minute
time-out (see signoff/pending). The track bench at tt costs 8.8 CPU-seconds a simulated microsecond (70 s for
8.01 us, run alone with ngspice on the same deck). `signoff sim signoff/sampler.toml BENCH --corner CORNER` runs one bench at one
corner while working.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | ngspice testbenches, one a row, and the fixture that wraps track_hold in its bench sources |
| measure/ | Python measurements run after the benches: held samples, settling, INL, offset and gain, start-up, power, noise, device stress |
| signoff/ | the configuration, the locked limits of the specification and the pending list |
| tests/ | unit tests of the measurements, and the planted faults in tests/faults/ |
| doc/ | design review and design failures |
| tools/ | the script that copies the table of results into this file |
