"""Device stress and junction bias of the whole macro in a transient.

Every kit device of the netlist is found through the hierarchy. A 5 V device is judged on the raw
peak of each terminal pair, a 1.8 V device on the largest value a pair holds for 1 ns or longer.
Junction forward bias covers every MOS source and drain against its body and every kit diode. With --chain
a deck also carries a chain of the kit's inverters on the clock source, whose raw 1.8 V peak is the reference
for the macro's, and the levels case judges how closely each p-well follows the lower terminal of its switch.

The steady and edge cases start from the DC operating point, in which the boost capacitors hold no
charge and the latches sit where the solver left them. The circuit never passes through that state after
power-up. The hold-off of the clock generator keeps the enables low through the first period, so the
first turn-on, still on a boost capacitor charged from that state, falls in the second. These cases are
judged from the end of the second period and print the first two apart. The power-up case ramps the
supply with the input already present and is judged over the whole run.
"""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from measure.netlist import NetlistError, Subcircuit, flatten, logical_lines, read_subcircuits
from measure.raw import RawError, read_raw

HOLD_WINDOW = 1e-9
GRID_STEP = 10e-12
V18_LIMIT = 1.98
JUDGE_FROM = 2e-6
PERIOD = 1e-6

# kit inverters on the bench's clock, the reference of the raw 1.8 V peak
KIT_CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
CHAIN_CELL = "sky130_fd_sc_hd__inv_1"
CHAIN_STAGES = 4
CLOCK_RESISTANCE = 50

# p-well follow of each switch
FOLLOW_WINDOW = 100e-9
FOLLOW_GRID = 1e-9
SWITCH_CELL = "bsw"
FIXTURE_PORTS = ["vsrc_a", "vref_a", "clk_a", "sel_a", "0", "0", "vout_a", "vdd", "0"]


class StressError(Exception):
    pass


def held_for(t, v, window=HOLD_WINDOW, step=GRID_STEP):
    """Largest level that v stays at or above for at least `window`, on a uniform grid."""
    if len(t) < 2 or t[-1] - t[0] < window:
        raise StressError("the waveform is shorter than the window")
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, v)
    width = int(round(window / step)) + 1
    if width > len(values):
        raise StressError("the waveform is shorter than the window")

    # sliding minimum by doubling spans, then two overlapping spans cover the window
    span = 1
    minimum = values
    while span * 2 <= width:
        minimum = np.minimum(minimum[:-span], minimum[span:])
        span *= 2
    rest = width - span
    if rest:
        minimum = np.minimum(minimum[:-rest], minimum[rest:])
    return float(np.max(minimum))


PAIRS = {4: [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]}
MOS_TERMINALS = "dgsb"


def _wave(wave, net):
    if net == "0":
        return None
    if net not in wave:
        raise StressError(f"the run saved no vector for net {net}")
    return wave[net]


def _difference(wave, first, second, length):
    a = _wave(wave, first)
    b = _wave(wave, second)
    a = np.zeros(length) if a is None else a
    b = np.zeros(length) if b is None else b
    return a - b


def judge(devices, wave, start=0.0, required=("mos5", "mos18")):
    """Figures and the device behind each worst case, over the samples at or after `start`."""
    t = wave.get("time")
    if t is None:
        raise StressError("the run saved no time vector")
    kept = t >= start
    if np.count_nonzero(kept) < 2:
        raise StressError(f"the run ends before {start:g} s, where judging starts")
    wave = {name: (values[kept] if len(values) == len(t) else values) for name, values in wave.items()}
    t = wave["time"]
    length = len(t)
    worst = {"v5_max_v": (0.0, "none"), "v18_max_v": (0.0, "none"), "v18_peak_v": (0.0, "none"),
             "junction_fwd_v": (-np.inf, "none")}
    counted = {"mos5": 0, "mos18": 0, "diode": 0}

    def better(key, value, where):
        if value > worst[key][0]:
            worst[key] = (value, where)

    for device in devices:
        kind = device.kind
        if kind in ("mos5", "mos18"):
            counted[kind] += 1
            if len(device.nets) != 4:
                raise StressError(f"{device.path}: {len(device.nets)} terminals on a MOS")
            for first, second in PAIRS[4]:
                difference = np.abs(_difference(wave, device.nets[first], device.nets[second], length))
                where = f"{device.path} {MOS_TERMINALS[first]}{MOS_TERMINALS[second]}"
                peak = float(np.max(difference))
                if kind == "mos5":
                    better("v5_max_v", peak, where)
                else:
                    better("v18_peak_v", peak, where)
                    # A pair holds no more than its peak, so only a peak above the worst held level so far
                    # needs the sliding window.
                    if peak > worst["v18_max_v"][0]:
                        held = held_for(t, difference) if peak > V18_LIMIT else peak
                        better("v18_max_v", held, where)
            body = device.nets[3]
            for terminal in (0, 2):
                forward = _difference(wave, device.nets[terminal], body, length)
                if not device.is_pmos:
                    forward = -forward
                better("junction_fwd_v", float(np.max(forward)),
                       f"{device.path} {MOS_TERMINALS[terminal]}b")
        elif kind == "diode":
            counted["diode"] += 1
            forward = _difference(wave, device.nets[0], device.nets[1], length)
            better("junction_fwd_v", float(np.max(forward)), f"{device.path} ac")
    if any(counted[kind] == 0 for kind in required):
        raise StressError(f"too few devices found: {counted}")
    return worst, counted


def needed_nets(devices):
    return sorted({net for device in devices for net in device.nets if net != "0"})


@dataclass(frozen=True)
class Case:
    stop: str
    source: str
    resistance: str
    # supply ramp in seconds, or None for a supply that is up from the operating point
    ramp: float = None
    clock_delay: float = 0.5e-6
    switched_array: bool = False
    # (input level, period) of each on-phase in which the p-well follow is judged
    follow: tuple = ()
    # rst_n and test of the sampler with its sequencer, or None for track_hold alone
    reset: str = None
    test: str = None
    # largest time step, or None for the 1 ns of the print step
    max_step: str = None

    @property
    def sampler(self):
        return self.reset is not None

    @property
    def power_up(self):
        return self.ramp is not None


# Power-up cases are judged from the first instant. They start from the operating point with the supply at 0,
# so the input has charged the deep n-wells and the input filter before the supply ramps. From all nodes at 0
# instead, the input steps at t = 0 and its edge lifts the p-wells through the well capacitance.
CASES = {
    # steady input, 4 periods
    "steady0": Case("4u", "dc 0", "1k"),
    "steady347": Case("4u", "dc 3.47", "1k"),
    # full-scale edges in track and in hold from a low source impedance
    "edges": Case("5u", "pwl(0 3.47 2.25u 3.47 2.251u 0 2.75u 0 2.751u 3.47 3.75u 3.47 3.751u 0 4.25u 0 4.251u 3.47)",
                  "50"),
    # supply ramp with the input already present, clock from 0.5 us
    "powerup": Case("3u", "dc 3.3", "1k", ramp=200e-9),
    # the same with a 20 us ramp, and with a 200 ns ramp and the clock 5 us late
    "powerup_slow": Case("24u", "dc 3.3", "1k", ramp=20e-6),
    "powerup_late": Case("8u", "dc 3.3", "1k", ramp=200e-9, clock_delay=5e-6),
    # the ADC's array switched, holding the previous sample: 0 V, then 3.47 V
    "sar": Case("4u", "pwl(0 0 1.75u 0 1.751u 3.47)", "1k", switched_array=True),
    # steady 0, 1.65 and 3.47 V for two periods each after the hold-off, changing in hold; the second period
    # of each level is judged, and the run ends just after the hold of period 7
    "levels": Case("8.05u", "pwl(0 0 3.75u 0 3.751u 1.65 5.75u 1.65 5.751u 3.47)", "1k",
                   follow=((0.0, 3), (1.65, 5), (3.47, 7))),
    # the sampler with its sequencer: rst_n released in period 1 and a test sequence from period 4, full-scale
    # edges at track start, mid-track, mid-hold and hold start, the ADC's array switched; valid falls at 10.5 us
    # Without the chain's trtol=1 and with steps of up to 5 ns, its held 1.8 V figure reads that of 1 ns steps at
    # trtol=1 to 0.1 mV in 45 % less time, because the held levels of the kit cells last hundreds of ns. The raw
    # 5 V peak reads 9 mV lower; the stress rows judge those devices at trtol=1.
    "sequence": Case("10.6u", "pwl(0 0 2u 0 2.001u 3.47 3.25u 3.47 3.251u 0 4.75u 0 4.751u 3.47 6.5u 3.47 6.501u 0"
                     " 8u 0 8.001u 3.47 9.25u 3.47 9.251u 0)", "1k", switched_array=True,
                     reset="pwl(0 0 1.25u 0 1.251u {supply})",
                     test="pwl(0 0 4.25u 0 4.251u {supply} 6.25u {supply} 6.251u 0)", max_step="5n"),
}

# The sampler's inputs come from kit buffers, as the chip's logic drives them.
DRIVER_CELL = "sky130_fd_sc_hd__buf_2"
SAMPLER_PORTS = ["vsrc_a", "vref_a", "clk_a", "rst_a", "test_a", "vout_a", "valid_a", "vdd", "0"]
SEQUENCE_SAMPLES = 3


def chain_lines(load=True):
    """Kit inverters driven from the clock source through the fixture's clock resistance, each loaded by
    the next and the last by a copy, which is not judged."""
    lines = [f"Rchain clk_a chain0 {CLOCK_RESISTANCE}"]
    for stage in range(1, CHAIN_STAGES + 1):
        lines.append(f"Xchain{stage} chain{stage - 1} 0 0 vdd vdd chain{stage} {CHAIN_CELL}")
    if load:
        lines.append(f"Xchain_load chain{CHAIN_STAGES} 0 0 vdd vdd chain_load {CHAIN_CELL}")
    return lines


def kit_cell(pdk_root, name=CHAIN_CELL):
    """The kit's own SPICE of one standard cell, as signoff supplies it to a deck."""
    if not pdk_root:
        raise StressError("PDK_ROOT is not set")
    text = _read(os.path.join(pdk_root, KIT_CELLS))
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not lines and words[:2] == [".subckt", name]:
            lines.append(line)
        elif lines:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise StressError(f"no complete subcircuit {name} in {KIT_CELLS}")


def chain_devices(cell_text):
    subcircuits = read_subcircuits([cell_text])
    top = Subcircuit("clock chain", [])
    top.lines = [line.split() for line in logical_lines("\n".join(chain_lines(load=False)))
                 if line.startswith("x")]
    subcircuits[top.name] = top
    return flatten(subcircuits, top.name, [])


@dataclass(frozen=True)
class Switch:
    name: str
    enable: str
    source: str
    drain: str
    well: str


def switches(root):
    """Each bootstrapped switch in the fixture, with its nets as ngspice names them."""
    subcircuits = read_subcircuits([_read(os.path.join(root, *parts)) for parts in
                                    (("cells", "bsw.spice"), ("cells", "track_hold.spice"),
                                     ("benches", "fixture.spice"))])
    found = []

    def walk(name, nets, path):
        cell = subcircuits[name]
        mapping = dict(zip(cell.ports, nets))
        for words in cell.lines:
            plain = [word for word in words[1:] if "=" not in word]
            if not words[0].startswith("x") or plain[-1] not in subcircuits:
                continue
            inner = [mapping.get(net, "0" if net in ("0", "gnd") else f"{path}.{net}") for net in plain[:-1]]
            here = f"{path}.{words[0]}"
            if plain[-1] == SWITCH_CELL:
                ports = dict(zip(subcircuits[SWITCH_CELL].ports, inner))
                found.append(Switch(words[0], ports["en"], ports["in"], ports["out"], f"{here}.pw"))
            else:
                walk(plain[-1], inner, here)

    walk("th_bench", FIXTURE_PORTS, "xa")
    if not found:
        raise StressError(f"the fixture places no {SWITCH_CELL}")
    return found


def on_phase(t, enable, period, threshold):
    """First and last sample of the interval in which `enable` is high that begins within `period`."""
    high = enable > threshold
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    begin, end = period * PERIOD, (period + 1) * PERIOD
    starts = [index for index in rises if begin <= t[index] < end]
    if len(starts) != 1:
        raise StressError(f"{len(starts)} rising enable edges in period {period}")
    ends = [index for index in falls if index > starts[0]]
    if not ends:
        raise StressError(f"the enable that rises in period {period} never falls")
    return t[starts[0]], t[ends[0] - 1]


def follow(wave, parts, levels, supply):
    """Largest |pw - min(in, out)| over the last FOLLOW_WINDOW of each judged on-phase of each switch, as
    (value, switch, level, time) per switch."""
    t = wave.get("time")
    if t is None:
        raise StressError("the run saved no time vector")
    result = []
    for part in parts:
        enable, source, drain, well = (_wave(wave, net) for net in (part.enable, part.source, part.drain,
                                                                    part.well))
        worst = (-np.inf, part.name, None, None)
        for level, period in levels:
            start, end = on_phase(t, enable, period, supply / 2)
            if end - start < FOLLOW_WINDOW:
                raise StressError(f"{part.name} is on for only {end - start:g} s in period {period}")
            grid = end - FOLLOW_WINDOW + FOLLOW_GRID * np.arange(int(round(FOLLOW_WINDOW / FOLLOW_GRID)) + 1)
            inside = (t >= end - FOLLOW_WINDOW) & (t <= end)
            times = np.concatenate([grid, t[inside]])
            lower = np.minimum(np.interp(times, t, source), np.interp(times, t, drain))
            error = np.abs(np.interp(times, t, well) - lower)
            index = int(np.argmax(error))
            if error[index] > worst[0]:
                worst = (float(error[index]), part.name, level, float(times[index]))
        result.append(worst)
    return result


def _save_lines(nets):
    saved = ["time"] + nets
    return ["save " + " ".join(saved[start:start + 20]) for start in range(0, len(saved), 20)]


def _sources(case, supply):
    """Supply, clock, reference, input and the macro under test with its bench sources."""
    if case.sampler:
        return [
            f"Vdd vdd 0 {supply}",
            f"Vclk clk_drive 0 pulse(0 {supply} 0 1n 1n 499n 1u)",
            f"Vrst rst_drive 0 {case.reset.format(supply=supply)}",
            f"Vtest test_drive 0 {case.test.format(supply=supply)}",
            f"Xclk_buffer clk_drive 0 0 vdd vdd clk_a {DRIVER_CELL}",
            f"Xrst_buffer rst_drive 0 0 vdd vdd rst_a {DRIVER_CELL}",
            f"Xtest_buffer test_drive 0 0 vdd vdd test_a {DRIVER_CELL}",
            "Vref vref_a 0 1.65",
            f"Vin vsrc_a 0 {case.source}",
            f"Xa {' '.join(SAMPLER_PORTS)} sampler_bench rsrc={case.resistance}",
        ]
    delay = case.clock_delay if case.power_up else 0
    return [
        f"Vdd vdd 0 pwl(0 0 {case.ramp:g} {supply})" if case.power_up else f"Vdd vdd 0 {supply}",
        f"Vclk clk_a 0 pulse(0 {supply} {delay:g} 1n 1n 499n 1u)",
        "Vref vref_a 0 1.65",
        f"Vsel sel_a 0 pwl(0 0 {case.ramp:g} {supply})" if case.power_up else f"Vsel sel_a 0 {supply}",
        f"Vin vsrc_a 0 {case.source}",
        f"Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench rsrc={case.resistance}",
    ]


def write_deck(path, header, cells, root, supply, name, nets, chain=False):
    case = CASES[name]
    # The kit inverters' overshoots last a few tens of ps, and at the default trtol the time step stepped over
    # most of them: 2.134 V at tt against 2.155 V with 5 ps steps, and different at every edge. trtol=1 reads
    # 2.15 V on every edge for a fifth more run time, so it comes with the chain. KLU gives the figures of
    # Sparse to 0.05 mV in a tenth less time.
    lines = [
        f"Stress run {name} at {supply} V",
        ".option num_threads=1 trtol=1 klu" if chain else ".option num_threads=1 klu",
        f".include {header}",
        f".include {cells}",
        f".include {os.path.join(root, 'cells', 'track_hold.spice')}",
        f".include {os.path.join(root, 'benches', 'fixture.spice')}",
    ]
    lines += _sources(case, supply)
    if case.switched_array:
        lines[-1] += " cload=1f"
        lines += [f"Vsar sar_a 0 pulse(0 {supply} 520n 1n 1n 480n 1u)", "Xarray vout_a sar_a vdd 0 sar_array"]
    if chain:
        lines += chain_lines()
    lines += [".control"] + _save_lines(nets + (["clk_a", "valid_a"] if case.sampler else []))
    lines += [f"tran 1n {case.stop}" + (f" 0 {case.max_step}" if case.max_step else ""),
              "write wave.raw", ".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def sequence_samples(wave, supply):
    """Rising edges of the sampler's clk at which valid is high."""
    clock, valid = (_wave(wave, net) for net in ("clk_a", "valid_a"))
    half = supply / 2
    rises = np.nonzero((clock[:-1] <= half) & (clock[1:] > half))[0] + 1
    return int(np.count_nonzero(valid[rises] > half))


def check_sequence(wave, supply):
    """Fails unless valid marked exactly the samples of one test sequence."""
    samples = sequence_samples(wave, supply)
    if samples != SEQUENCE_SAMPLES:
        raise StressError(f"valid was high at {samples} rising clk edges, not at the {SEQUENCE_SAMPLES} "
                          f"samples of one test sequence")


def seq_cells(root, pdk_root):
    """The kit's SPICE of every standard cell that the sequencer's netlist places, and of the driver."""
    names = {DRIVER_CELL}
    for cell in read_subcircuits([_read(os.path.join(root, "cells", "seq.spice"))]).values():
        names.update(words[-1] for words in cell.lines if words[-1].startswith("sky130_fd_sc_hd__"))
    return [kit_cell(pdk_root, name) for name in sorted(names)]


def _read(name):
    try:
        with open(name) as handle:
            return handle.read()
    except OSError as error:
        raise StressError(f"cannot read {name}: {error}") from error


def leaf_cells(root, netlist):
    """Text of every leaf cell: the netlist given (schematic or extracted), then the schematic of each
    cell that it does not define."""
    given = _read(netlist)
    defined = set(read_subcircuits([given]))
    texts = [given]
    folder = os.path.join(root, "cells")
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".spice") or name == "track_hold.spice":
            continue
        text = _read(os.path.join(folder, name))
        if not defined & set(read_subcircuits([text])):
            texts.append(text)
    return texts


def device_texts(root):
    """The project's wrappers of kit devices (devices/), which the sign-off's header includes."""
    folder = os.path.join(root, "devices")
    return [_read(os.path.join(folder, name)) for name in sorted(os.listdir(folder)) if name.endswith(".spice")]


def fixture_devices(root, cells_text, sampler=False):
    texts = cells_text + device_texts(root) + [_read(os.path.join(root, "cells", "track_hold.spice")),
                                               _read(os.path.join(root, "benches", "fixture.spice"))]
    subcircuits = read_subcircuits(texts)
    if sampler:
        return flatten(subcircuits, "sampler_bench", SAMPLER_PORTS, "xa")
    return flatten(subcircuits, "th_bench", FIXTURE_PORTS, "xa")


@dataclass
class Result:
    worst: dict
    counted: dict
    whole: dict
    start: float
    chain: tuple
    follow: list


def run(case, supply, folder, header, netlist, root, with_chain=False):
    texts = leaf_cells(root, netlist)
    sampler = CASES[case].sampler
    kit = seq_cells(root, os.environ.get("PDK_ROOT")) if sampler else []
    inverter = kit_cell(os.environ.get("PDK_ROOT")) if with_chain else None
    cells = os.path.join(folder, "stress_cells.spice")
    with open(cells, "w") as handle:
        handle.write("\n".join(texts + kit + ([inverter] if inverter and inverter not in kit else [])))
    devices = fixture_devices(root, texts + kit, sampler)
    chain = chain_devices(inverter) if with_chain else []
    parts = switches(root) if CASES[case].follow else []
    extra = [net for part in parts for net in (part.enable, part.source, part.drain, part.well)]
    nets = sorted(set(needed_nets(devices) + needed_nets(chain) + extra))
    deck = os.path.join(folder, f"stress_{case}.sp")
    write_deck(deck, header, cells, root, supply, case, nets, with_chain)
    log = os.path.join(folder, f"stress_{case}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise StressError(f"ngspice failed on {deck} (exit {status.returncode}), see {log}")
    wave = read_raw(os.path.join(folder, "wave.raw"))
    os.replace(os.path.join(folder, "wave.raw"), os.path.join(folder, f"stress_{case}.raw"))
    if sampler:
        check_sequence(wave, supply)
    start = 0.0 if CASES[case].power_up else JUDGE_FROM
    worst, counted = judge(devices, wave, start)
    return Result(worst, counted, judge(devices, wave)[0], start,
                  chain_peak(chain, wave, start) if with_chain else None,
                  follow(wave, parts, CASES[case].follow, supply) if parts else [])


def peak_excess(peaks):
    """The case whose macro peak stands highest over the inverters' peak of the same run, from
    (case, macro, inverters) with each peak as (value, where)."""
    if not peaks:
        raise StressError("no run to compare with the kit inverters")
    worst = None
    for case, macro, chain in peaks:
        difference = macro[0] - chain[0]
        if worst is None or difference > worst[0]:
            worst = (difference, case, macro, chain)
    return worst


def chain_peak(chain, wave, start):
    """Raw 1.8 V peak of the kit inverters, judged as the macro's devices are."""
    return judge(chain, wave, start, required=("mos18",))[0]["v18_peak_v"]


def deck_devices(texts):
    """Kit devices under the top-level instances of a deck, with the subcircuits that the texts define."""
    subcircuits = read_subcircuits(texts)
    top = Subcircuit("deck top", [])
    inside = False
    in_control = False
    for words in (line.split() for line in logical_lines(texts[-1])):
        if words[0] == ".subckt":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif words[0] == ".control":
            in_control = True
        elif words[0] == ".endc":
            in_control = False
        elif not inside and not in_control and words[0].startswith("x"):
            top.lines.append(words)
    if not top.lines:
        raise StressError("the deck has no top-level instance")
    subcircuits[top.name] = top
    return flatten(subcircuits, top.name, [])


def step_post(folder):
    """Junction figure of a deck that wrote one raw file per case, judged over every device of the deck."""
    texts = [_read(os.path.join(folder, name)) for name in ("cells.spice", "run.sp")]
    devices = deck_devices(texts[:1] + device_texts(os.getcwd()) + texts[1:])
    raws = sorted(name for name in os.listdir(folder) if name.startswith("step") and name.endswith(".raw"))
    if not raws:
        raise StressError(f"no step*.raw in {folder}")
    worst = (-np.inf, "none", "none")
    for name in raws:
        figures, counted = judge(devices, read_raw(os.path.join(folder, name)))
        value, where = figures["junction_fwd_v"]
        print(f"{name}: {counted['mos5']} 5 V MOS, {counted['mos18']} 1.8 V MOS, {counted['diode']} diodes,"
              f" junction {value:.4f} V at {where}")
        if value > worst[0]:
            worst = (value, where, name)
    print(f"worst junction {worst[0]:.4f} V at {worst[1]} in {worst[2]}")
    print(f"junction_fwd_v = {worst[0]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stress")
    parser.add_argument("--step", action="store_true", help="judge the step*.raw files of a deck's run folder")
    parser.add_argument("--supply", help="volts, or 'corner' for SIGNOFF_VDD")
    parser.add_argument("--case", action="append", choices=sorted(CASES))
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    parser.add_argument("--chain", action="store_true",
                        help="carry the kit inverters and print the macro's raw 1.8 V peak over theirs")
    options = parser.parse_args(argv)
    if options.step:
        try:
            step_post(os.environ.get("SIGNOFF_DIR", "."))
        except (StressError, NetlistError, RawError) as error:
            print(f"stress: {error}", file=sys.stderr)
            return 1
        return 0
    if options.supply is None or not options.case:
        parser.error("--supply and --case are needed")
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"]) if options.supply == "corner" else float(options.supply)
    except KeyError as error:
        print(f"stress: {error} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print(f"stress: bad supply {options.supply}", file=sys.stderr)
        return 2
    root = os.getcwd()

    total = {}
    peaks = []
    pw_follow = None
    try:
        for case in options.case:
            result = run(case, supply, folder, header, netlist, root, options.chain)
            counted = result.counted
            print(f"case {case} at {supply} V: {counted['mos5']} 5 V MOS, {counted['mos18']} 1.8 V MOS,"
                  f" {counted['diode']} diodes, judged from {result.start:g} s")
            for key, (value, where) in result.worst.items():
                print(f"  {key}: {value:.4f} at {where}")
                if key not in total or value > total[key][0]:
                    total[key] = (value, where)
            if options.chain:
                chain_value, chain_where = result.chain
                print(f"  v18_chain_peak_v: {chain_value:.4f} at {chain_where}")
                if "v18_chain_peak_v" not in total or chain_value > total["v18_chain_peak_v"][0]:
                    total["v18_chain_peak_v"] = (chain_value, chain_where)
                print(f"  v18_peak_excess_v: {result.worst['v18_peak_v'][0] - chain_value:.4f}")
                peaks.append((case, result.worst["v18_peak_v"], result.chain))
            for value, name, level, time in result.follow:
                print(f"  pw_follow_mv of {name}: {1e3 * value:.1f} at {level:g} V in, {time * 1e6:.4f} us")
                if pw_follow is None or value > pw_follow[0]:
                    pw_follow = (value, name, level, time)
            if result.start > 0:
                for key, (value, where) in result.whole.items():
                    print(f"  from 0 s, not judged, {key}: {value:.4f} at {where}")
        excess = peak_excess(peaks) if options.chain else None
    except (StressError, NetlistError, RawError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    if excess is not None:
        difference, case, (macro, macro_where), (chain, chain_where) = excess
        print(f"worst raw 1.8 V peak over the kit inverters: {difference:.4f} V in case {case},"
              f" macro {macro:.4f} V at {macro_where}, inverters {chain:.4f} V at {chain_where}")
    if pw_follow is not None:
        value, name, level, time = pw_follow
        print(f"worst p-well follow: {1e3 * value:.1f} mV at {name}, {level:g} V in, {time * 1e6:.4f} us")
    for key, (value, _) in total.items():
        print(f"{options.prefix}{key} = {value:.4f}")
    if excess is not None:
        print(f"{options.prefix}v18_peak_excess_v = {excess[0]:.4f}")
    if pw_follow is not None:
        print(f"{options.prefix}pw_follow_mv = {1e3 * pw_follow[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
