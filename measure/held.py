"""Held samples of the track-and-hold and the figures taken from them.

A sample is the output at the end of hold, 2 ns before clk rises, and its input is the level that
was connected to the top node when clk fell (the vin source, ground or the reference source,
whichever enable was high). The ideal line is vout = vdd/2 + (vin - vref)/3.
"""

import os
import sys
from dataclasses import dataclass

import numpy as np

from measure.raw import RawError, read_raw

BEFORE_EDGE = 2e-9
# benches/settle_one.sp stretches track and hold from here on
SINGLE_UNIT_SPLIT = 13.9e-6
ENABLE_LOOKBACK = 5e-9
EDGE_MATCH = 1e-12
FULL_SCALE_STEP = 1.0
INPUT_LEVELS = (0.0, 1.65, 3.3, 3.47)
LEVEL_MATCH = 1e-3
SOURCE_EDGE = 5e-9
HOLD_TAIL = 200e-9


class MeasureError(Exception):
    pass


@dataclass
class Sample:
    t_hold: float
    t_end: float
    source: str
    vin: float
    vref: float
    vdd: float
    vout: float
    vout_track: float = float("nan")

    @property
    def ideal(self):
        return self.vdd / 2 + (self.vin - self.vref) / 3

    @property
    def error(self):
        return self.vout - self.ideal

    @property
    def vin_estimate(self):
        return 3 * (self.vout - self.vdd / 2) + self.vref


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, by linear interpolation."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the run")
    return float(np.interp(when, t, v))


def _vector(wave, name):
    if name not in wave:
        raise MeasureError(f"the run saved no vector {name}")
    return wave[name]


def _enables(wave, unit):
    """The enables of track_hold, alone in the unit or inside the sampler."""
    for path in (f"x{unit}.xth", f"x{unit}.xsampler.xth"):
        names = {name: f"{path}.en_{name}" for name in ("in", "gnd", "ref")}
        if all(vector in wave for vector in names.values()):
            return {name: wave[vector] for name, vector in names.items()}
    raise MeasureError(f"the run saved no enables of unit {unit}")


def samples(wave, unit="a"):
    """Held samples of the bench unit x<unit> (benches/fixture.spice), from its source nets
    clk_<unit>, vsrc_<unit> and vref_<unit>, its output vout_<unit> and its enables."""
    t = _vector(wave, "time")
    clk = _vector(wave, f"clk_{unit}")
    vdd = _vector(wave, "vdd")
    vout = _vector(wave, f"vout_{unit}")
    vsrc = _vector(wave, f"vsrc_{unit}")
    vref = _vector(wave, f"vref_{unit}")
    enables = _enables(wave, unit)

    threshold = float(np.max(vdd)) / 2
    falls = crossings(t, clk, threshold, rising=False)
    rises = crossings(t, clk, threshold, rising=True)
    result = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later) == 0:
            break
        end = float(later[0]) - BEFORE_EDGE
        supply = value_at(t, vdd, end)
        look = fall - ENABLE_LOOKBACK
        high = [name for name, wave_ in enables.items() if value_at(t, wave_, look) > supply / 2]
        if len(high) == 1:
            source = high[0]
            level = {"in": value_at(t, vsrc, fall), "gnd": 0.0, "ref": value_at(t, vref, fall)}[source]
        else:
            source, level = "?", float("nan")
        result.append(Sample(float(fall), end, source, level, value_at(t, vref, fall), supply,
                             value_at(t, vout, end), value_at(t, vout, fall - BEFORE_EDGE)))
    return result


def track_error_mv(found, skip=1):
    """Largest held-output error against the ideal line, output-referred, after the first skip samples."""
    used = found[skip:]
    if not used:
        raise MeasureError("no held sample to judge")
    _require_sources(used)
    return 1e3 * max(abs(sample.error) for sample in used)


def _require_sources(found):
    for sample in found:
        if sample.source == "?":
            raise MeasureError(f"no single enable was high in the track before {sample.t_end:.4g} s")


def _step_index(found, direction):
    _require_sources(found)
    for index in range(1, len(found)):
        step = found[index].vin - found[index - 1].vin
        if step * direction > FULL_SCALE_STEP:
            return index
    raise MeasureError(f"no full-scale step {'up' if direction > 0 else 'down'} in the run")


def settle_error_mv(normal, stretched, later=5):
    """Worst end-of-hold error after a full-scale step, up and down.

    Each first sample after a step is held against the sample taken five periods later at the same level
    and against the first sample after the same step in a run with track and hold stretched.
    """
    worst = 0.0
    parts = {}
    for direction, label in ((1, "up"), (-1, "down")):
        index = _step_index(normal, direction)
        if index + later >= len(normal):
            raise MeasureError(f"step {label}: fewer than {later} samples after it")
        first = normal[index]
        reference = normal[index + later]
        if abs(reference.vin - first.vin) > 1e-3:
            raise MeasureError(f"step {label}: the input moved before the later sample")
        slow = stretched[_step_index(stretched, direction)]
        if abs(slow.vin - first.vin) > 1e-3:
            raise MeasureError(f"step {label}: the stretched run sampled another level")
        against_later = abs(first.vout - reference.vout)
        against_slow = abs(first.vout - slow.vout)
        parts[label] = (1e3 * against_later, 1e3 * against_slow)
        worst = max(worst, against_later, against_slow)
    return 1e3 * worst, parts


def split_at(found, split):
    """Samples of a single-unit settling run: those held before `split` at 1 MS/s, and the stretched ones
    after it, led by the last 1 MS/s sample so that the first stretched sample follows a step."""
    normal = [sample for sample in found if sample.t_hold < split]
    stretched = [sample for sample in found if sample.t_hold >= split]
    if not normal or not stretched:
        raise MeasureError(f"no samples on both sides of {split:.4g} s")
    return normal, [normal[-1]] + stretched


def inl_mv(found, levels=33):
    """Input-referred INL after end-point correction, over the last `levels` samples."""
    if len(found) < levels:
        raise MeasureError(f"{len(found)} samples, {levels} levels needed")
    used = found[-levels:]
    _require_sources(used)
    x = np.array([sample.vin for sample in used])
    y = np.array([sample.vin_estimate for sample in used])
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the levels do not rise")
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    line = y[0] + slope * (x - x[0])
    return 1e3 * float(np.max(np.abs(y - line)))


def offset_gain(found):
    """Input-referred offset at vin = vref (mV) and gain error against 1/3 (%), from the lowest,
    reference and highest levels sampled."""
    _require_sources(found)
    by_level = sorted(found, key=lambda sample: sample.vin)
    low, high = by_level[0], by_level[-1]
    if high.vin - low.vin < FULL_SCALE_STEP:
        raise MeasureError("the levels do not span the input range")
    gain = (high.vout - low.vout) / (high.vin - low.vin)
    offset = 3 * _reference_sample(found).error
    return 1e3 * offset, 100 * (3 * gain - 1)


def _reference_sample(found):
    middle = [sample for sample in found if abs(sample.vin - sample.vref) < 1e-3]
    if not middle:
        raise MeasureError("no sample at the reference level")
    return middle[-1]


def injection_mv(found):
    """Input-referred step of the held output against the end of track, at vin = vref, where the top
    plate ends where it started: the charge that S_az and the switches leave on vx."""
    _require_sources(found)
    sample = _reference_sample(found)
    if not np.isfinite(sample.vout_track):
        raise MeasureError("the sample has no output at the end of track")
    return 3e3 * (sample.vout - sample.vout_track)


def startup_cycles(found, periods=12, settle=1e-3, line=25e-3):
    """Cycles until every later held sample lies within `settle` of the last of `periods`;
    the period count plus one if the last is off the ideal line by more than `line`."""
    if len(found) < periods:
        raise MeasureError(f"{len(found)} samples, {periods} periods needed")
    used = found[:periods]
    last = used[-1]
    if last.source == "?" or abs(last.error) > line:
        return periods + 1
    first = periods
    for index in range(periods - 1, -1, -1):
        if abs(used[index].vout - last.vout) > settle:
            break
        first = index + 1
    return first


def sequence_indices(found):
    """Indices of the samples of each test sequence: ground, reference and input, in a row."""
    sequences = []
    for index in range(len(found) - 2):
        if [sample.source for sample in found[index:index + 3]] == ["gnd", "ref", "in"]:
            sequences.append([index, index + 1, index + 2])
    return sequences


def valid_at_rises(wave, found, unit="a"):
    """valid at every rising clk against its rule: high where the edge ends the hold of a test sample,
    low at every other. Each rising test edge must have started exactly one sequence."""
    t = _vector(wave, "time")
    clk = _vector(wave, f"clk_{unit}")
    vdd = _vector(wave, "vdd")
    test = _vector(wave, f"test_{unit}")
    valid = _vector(wave, f"valid_{unit}")

    threshold = float(np.max(vdd)) / 2
    sequences = sequence_indices(found)
    starts = len(crossings(t, test, threshold, rising=True))
    if len(sequences) != starts:
        raise MeasureError(f"{starts} rising test edges and {len(sequences)} test sequences")
    ends = [found[index].t_end + BEFORE_EDGE for sequence in sequences for index in sequence]

    checks = []
    for rise in crossings(t, clk, threshold, rising=True):
        expected = any(abs(rise - end) < EDGE_MATCH for end in ends)
        high = value_at(t, valid, rise) > value_at(t, vdd, rise) / 2
        checks.append((float(rise), expected, high))
    if not checks:
        raise MeasureError("no rising clk in the run")
    return checks


def valid_errors(checks):
    return sum(1 for _, expected, high in checks if expected != high)


def mean_power_mw(wave, start, stop, supplies=("i(vdd)",)):
    """Mean power drawn from vdd between start and stop, with the named source currents."""
    t = _vector(wave, "time")
    vdd = _vector(wave, "vdd")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    current = sum(np.interp(grid, t, _vector(wave, name)) for name in supplies)
    power = -np.interp(grid, t, vdd) * current
    return 1e3 * float(np.trapezoid(power, grid) / (stop - start))


@dataclass
class InputCurrent:
    level: float
    start: float
    average: float
    hold: float


def mean_over(t, y, start, stop):
    """Mean of y between start and stop, integrated through every time point of the run."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(values, times) / (stop - start))


def level_span(t, v, level):
    """First and last time of the last stretch in which v stays at level."""
    at = np.abs(v - level) <= LEVEL_MATCH
    if not at.any():
        raise MeasureError(f"the input never reaches {level:g} V")
    last = int(np.nonzero(at)[0][-1])
    before = np.nonzero(~at[:last])[0]
    first = int(before[-1]) + 1 if len(before) else 0
    return float(t[first]), float(t[last])


def input_currents(wave, levels=INPUT_LEVELS, unit="a", current="i(vsense)"):
    """Input current at each level: the mean over the last whole period in which the level is applied,
    which must have been applied through the period before as well, and the mean over the last HOLD_TAIL
    of the hold inside that period. Positive current flows into the macro."""
    t = _vector(wave, "time")
    clk = _vector(wave, f"clk_{unit}")
    vdd = _vector(wave, "vdd")
    vsrc = _vector(wave, f"vsrc_{unit}")
    flow = _vector(wave, current)
    enable = _enables(wave, unit)["in"]

    threshold = float(np.max(vdd)) / 2
    rises = crossings(t, clk, threshold, rising=True)
    falls = crossings(t, clk, threshold, rising=False)
    if len(rises) < 2:
        raise MeasureError("fewer than two rising clk edges in the run")
    period = float(np.median(np.diff(rises)))

    result = []
    for level in levels:
        first, last = level_span(t, vsrc, level)
        start, stop = last - period, last
        if first > start - period + SOURCE_EDGE:
            raise MeasureError(f"{level:g} V is not applied through two whole periods")
        edges = rises[(rises > start) & (rises < stop)]
        if len(edges) != 1:
            raise MeasureError(f"{len(edges)} rising clk edges in the period measured at {level:g} V")
        edge = float(edges[0])
        ends = falls[(falls > edge) & (falls < stop)]
        if len(ends) != 1:
            raise MeasureError(f"no whole track in the period measured at {level:g} V")
        hold_stop = edge - BEFORE_EDGE
        hold_start = hold_stop - HOLD_TAIL
        if hold_start < start or not np.any((falls < hold_start) & (falls > edge - period)):
            raise MeasureError(f"the hold before {edge:.4g} s is shorter than the window")
        supply = value_at(t, vdd, edge)
        if value_at(t, enable, (edge + float(ends[0])) / 2) < supply / 2:
            raise MeasureError(f"the input switch was not enabled in the track at {level:g} V")
        if value_at(t, enable, (hold_start + hold_stop) / 2) > supply / 2:
            raise MeasureError(f"the input switch was on in the hold at {level:g} V")
        result.append(InputCurrent(level, start, mean_over(t, flow, start, stop),
                                   mean_over(t, flow, hold_start, hold_stop)))
    return result


def worst_input_current(found):
    """Largest magnitude of the average and of the hold current over the levels (A)."""
    if not found:
        raise MeasureError("no input level measured")
    return max(abs(item.average) for item in found), max(abs(item.hold) for item in found)


def _print_input(found):
    print("input current: level_v from_us average_ua hold_na")
    for item in found:
        print(f"  {item.level:6.3f} {item.start * 1e6:8.3f} {item.average * 1e6:10.5f} {item.hold * 1e9:10.4f}")
    average, hold = worst_input_current(found)
    print(f"iin_avg_ua = {average * 1e6:.5f}")
    print(f"iin_hold_na = {hold * 1e9:.4f}")


def _print_samples(found):
    print("held samples: t_end_us source vin_v vout_v ideal_v error_mv")
    for sample in found:
        print(f"  {sample.t_end * 1e6:8.3f} {sample.source:>3} {sample.vin:7.4f} {sample.vout:9.5f}"
              f" {sample.ideal:9.5f} {1e3 * sample.error:9.3f}")


def _print_settling(normal, stretched):
    worst, parts = settle_error_mv(normal, stretched)
    for label, (later, slow) in parts.items():
        print(f"step {label}: {later:.4f} mV against five periods later, {slow:.4f} mV against stretched")
    print(f"err_mv = {worst:.4f}")


def _print_valid(wave, found):
    checks = valid_at_rises(wave, found)
    print("valid at rising clk: t_us expected got")
    for rise, expected, high in checks:
        print(f"  {rise * 1e6:8.3f} {int(expected):>8} {int(high):>3}")
    print(f"valid_errors = {valid_errors(checks)}")


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m measure.held track|settle_one|inl|offgain|startup|power|input [DIR]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_raw(os.path.join(folder, "wave.raw"))
        if bench == "track":
            found = samples(wave)
            _print_samples(found)
            print(f"err_mv = {track_error_mv(found):.4f}")
            _print_valid(wave, found)
        elif bench == "settle_one":
            found = samples(wave)[1:]
            _print_samples(found)
            normal, stretched = split_at(found, SINGLE_UNIT_SPLIT)
            _print_settling(normal, stretched)
        elif bench == "inl":
            found = samples(wave)
            _print_samples(found)
            print(f"inl_mv = {inl_mv(found):.4f}")
        elif bench == "offgain":
            found = samples(wave)
            _print_samples(found)
            offset, gain = offset_gain(found[1:])
            print(f"offset_mv = {offset:.4f}")
            print(f"gain_err_pct = {gain:.5f}")
            print(f"injection_mv = {injection_mv(found[1:]):.4f}")
        elif bench == "startup":
            found = samples(wave)
            _print_samples(found)
            print(f"cycles = {startup_cycles(found)}")
            _print_valid(wave, found)
        elif bench == "input":
            _print_input(input_currents(wave))
        elif bench == "power":
            t = wave["time"]
            print(f"p_mw = {mean_power_mw(wave, t[-1] - 5e-6, t[-1]):.5f}")
        else:
            print(f"unknown bench {bench}", file=sys.stderr)
            return 2
    except (MeasureError, RawError) as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
