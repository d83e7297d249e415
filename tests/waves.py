"""Synthetic waveforms for the measurement tests."""

import numpy as np


def write_raw(path, vectors, points=None, declared=None):
    names = list(vectors)
    data = np.column_stack([vectors[name] for name in names])
    count = len(names) if declared is None else declared
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {count}", f"No. Points: {len(data) if points is None else points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        label = name if name == "time" or name.startswith("i(") else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{kind}")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data.astype("<f8").tobytes())


def track_hold_wave(levels, outputs, sources=None, vdd=1.8, period=1e-6, unit="a", step=1e-9,
                    valid=None, test_at=None):
    """A clock starting high, the input level of each period, and an output that sits at vdd/2 in
    track and at outputs[k] through the hold of period k. valid[k] holds from the start of hold k to
    the start of the next, and test rises at test_at."""
    count = len(levels)
    t = np.arange(0, count * period + 0.5 * step, step)
    phase = (t % period) / period
    period_index = np.minimum((t // period).astype(int), count - 1)
    clk = np.where(phase < 0.5, vdd, 0.0)
    vout = np.where(phase < 0.5, vdd / 2, np.asarray(outputs)[period_index])
    vsrc = np.asarray(levels, dtype=float)[period_index]
    sources = sources or ["in"] * count
    wave = {"time": t, "vdd": np.full_like(t, vdd), f"clk_{unit}": clk, f"vout_{unit}": vout,
            f"vsrc_{unit}": vsrc, f"vref_{unit}": np.full_like(t, 1.65)}
    hold_index = np.clip(((t - period / 2) // period).astype(int), -1, count - 1)
    flags = np.asarray(list(valid or [0] * count) + [0], dtype=float)
    wave[f"valid_{unit}"] = vdd * flags[hold_index]
    wave[f"test_{unit}"] = np.where(t >= test_at, vdd, 0.0) if test_at is not None else np.zeros_like(t)
    for name in ("in", "gnd", "ref"):
        wave[f"x{unit}.xth.en_{name}"] = np.array(
            [vdd if sources[index] == name else 0.0 for index in period_index])
    return wave
