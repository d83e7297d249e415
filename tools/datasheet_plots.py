"""Plots of the datasheet, made from the run folders of a full sign-off run.

Usage: python3 tools/datasheet_plots.py [ROOT], where ROOT is the project root of the run (a clone that ran
make check, default this tree). Writes the PNGs into doc/ of this tree.
"""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.held import samples  # noqa: E402
from measure.raw import read_raw  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
DOC = pathlib.Path(__file__).resolve().parent.parent / "doc"
SIZE = (6.4, 3.6)


def finish(figure, axes, stamp, name, legend=True):
    """Grid, legend and the run's stamp, then the PNG into doc/."""
    axes.grid(True, which="both", alpha=0.3)
    if legend:
        axes.legend()
    axes.annotate(stamp, (0.01, 0.01), xycoords="figure fraction", fontsize=6)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


def run_folder(root, bench, corner):
    folder = root / "build" / "signoff" / "sampler" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"no run folder {folder}")
    return folder


def held_error(root, stamp):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        # the first period may fall in the power-up hold-off
        found = [s for s in samples(read_raw(run_folder(root, "inl", corner) / "wave.raw"))[1:] if s.source == "in"]
        vin = np.array([s.vin for s in found])
        error = np.array([s.error for s in found]) * 1e3
        axes.plot(vin, error, marker=".", label=corner)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("held output - ideal line (mV)")
    axes.set_title("Held-output error, 33-level staircase (inl bench)")
    finish(figure, axes, stamp, "held_error.png")


def settling(root, stamp):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        wave = read_raw(run_folder(root, "settle", corner) / "wave.raw")
        found = samples(wave, "a")
        # first input sample after the step up at 1.75 us
        step = next(s for s in found if s.source == "in" and s.vin > 3.0)
        t = wave["time"]
        window = (t >= step.t_hold) & (t <= step.t_end)
        final = np.interp(step.t_end, t, wave["vout_a"])
        error = np.abs(wave["vout_a"][window] - final) * 1e3
        axes.semilogy((t[window] - step.t_hold) * 1e9, np.maximum(error, 1e-3), label=corner)
    axes.axhline(0.54, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time into hold (ns)")
    axes.set_ylabel("|vout - end-of-hold value| (mV)")
    axes.set_title("vout settling after a full-scale step, 0 to 3.3 V (settle bench)")
    finish(figure, axes, stamp, "settling.png")


def on_resistance_table(folder):
    table = {}
    for line in (folder / "model_params.txt").read_text().splitlines():
        name, value = (part.strip() for part in line.split("="))
        if name.startswith("RON_"):
            table[name] = float(value)
    if len(table) != 7:
        raise SystemExit(f"{folder}: {len(table)} on-resistance levels, 7 expected")
    return table


def on_resistance(root, stamp):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        parameters = on_resistance_table(run_folder(root, "model", corner))
        levels = [0.55 * index for index in range(7)]
        axes.plot(levels, [parameters[f"RON_{index}"] for index in range(7)], marker="o", label=corner)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("on-resistance (Ohm)")
    axes.set_title("Input switch on-resistance in track (model bench, extracted core)")
    finish(figure, axes, stamp, "on_resistance.png")


def spectrum(root, stamp, corner="tt"):
    log = run_folder(root, "model", corner) / "icarus" / "sine.log"
    values = np.array([float(line.split()[1]) for line in log.read_text().splitlines()
                       if line.startswith("sample ")])
    if len(values) != 4096:
        raise SystemExit(f"{log}: {len(values)} samples, 4096 expected")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) * 1e6 / len(values)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency / 1e3, 10 * np.log10(np.maximum(power, 1e-20)), linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power against the signal (dB)")
    axes.set_title(f"Model output, 3.0 Vpp at 244.87 kHz, 4096 samples at 1 MS/s ({corner})")
    axes.set_ylim(-140, 5)
    finish(figure, axes, stamp, "spectrum.png", legend=False)


def main(argv):
    if len(argv) > 2:
        print("usage: python3 tools/datasheet_plots.py [ROOT]", file=sys.stderr)
        return 2
    root = pathlib.Path(argv[1]).resolve() if len(argv) > 1 else DOC.parent
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                            check=True).stdout.strip()
    stamp = f"signoff run of commit {commit}"
    held_error(root, stamp)
    settling(root, stamp)
    on_resistance(root, stamp)
    spectrum(root, stamp)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
