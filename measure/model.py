"""Parameters of the real-number model from block simulations, and the model against the transistors."""

import argparse
import contextlib
import math
import os
import re
import subprocess
import sys

import numpy as np

from measure import held, noise
from measure.netlist import NetlistError
from measure.raw import RawError, read_raw
from measure.stress import StressError, leaf_cells

RON_LEVELS = (0.0, 0.55, 1.1, 1.65, 2.2, 2.75, 3.3)
LEVELS = (0.0, 0.825, 1.65, 2.475, 3.3)
SINE_SAMPLES = 4096
SINE_CYCLES = 1003
SINE_AMPLITUDE = 1.5
CHECK_SAMPLES = 64
CHECK_CYCLES = 15
CHECK_SKIP = 3
HARMONICS = range(2, 11)
MODEL_FILES = ("model/track_hold.sv",)

# offset run: end of the third hold, and the holds that slew up and down
OFFSET_AT = 2.998e-6
SLEW_HOLDS = {"up": (3.5e-6, 4.0e-6), "down": (4.5e-6, 5.0e-6)}


class ModelError(Exception):
    pass


# Reading of printed figures

def figures(text, names):
    """Values of `name = value` lines; every name must be there once, with a finite value."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"{match.group(1)} is not a number: {match.group(2)!r}") from error
            if not math.isfinite(value):
                raise ModelError(f"{match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    return found


# Switch on-resistance

def ron_label(level):
    """Figure name of the on-resistance at a level, as the switch bench prints it (ron_1p65 at 1.65 V)."""
    return "ron_" + f"{level:g}".replace(".", "p")


def ron_table(text, levels=RON_LEVELS):
    """On-resistance at each level from the figures of the switch bench, in level order."""
    names = [ron_label(level) for level in levels]
    found = figures(text, names)
    for level, name in zip(levels, names):
        if found[name] <= 0:
            raise ModelError(f"no positive on-resistance at {level:g} V: {found[name]:.4g} Ohm")
    return [found[name] for name in names]


# Offset and slew

def slew_rate(t, v, start, stop, low=0.3, high=0.7):
    """Mean slope of v between 30 % and 70 % of its move from `start` to `stop`, in V/s."""
    kept = (t >= start) & (t <= stop)
    if np.count_nonzero(kept) < 3:
        raise ModelError(f"no output between {start:.4g} and {stop:.4g} s")
    t, v = t[kept], v[kept]
    first, last = v[0], v[-1]
    move = last - first
    if abs(move) < 0.1:
        raise ModelError(f"the output moves only {move:.4g} V between {start:.4g} and {stop:.4g} s")
    rising = move > 0
    times = []
    for fraction in (low, high):
        level = first + fraction * move
        found = held.crossings(t, v, level, rising)
        if len(found) == 0:
            raise ModelError(f"the output does not cross {level:.4g} V")
        times.append(found[0])
    if times[1] <= times[0]:
        raise ModelError("the output crosses 70 % before 30 %")
    return abs((high - low) * move / (times[1] - times[0]))


def _vector(wave, name):
    if name not in wave:
        raise ModelError(f"the run saved no vector {name}")
    return wave[name]


def offset_and_slew(wave):
    """Output offset at the end of a hold of vref, and the slew rate of the holds that move up and down."""
    t, vout, vcm = (_vector(wave, name) for name in ("time", "vout", "vcm"))
    offset = held.value_at(t, vout, OFFSET_AT) - held.value_at(t, vcm, OFFSET_AT)
    rates = {label: slew_rate(t, vout, *window) for label, window in SLEW_HOLDS.items()}
    return offset, rates


def slowest(rates):
    """The smaller slew rate and its direction."""
    label = min(rates, key=rates.get)
    return rates[label], label


# Model against the transistors

def settled_levels(pairs, levels=LEVELS, tolerance=1e-3):
    """The last output at each level from (level, vout) pairs in run order."""
    found = {}
    for level, vout in pairs:
        for wanted in levels:
            if abs(level - wanted) < tolerance:
                found[wanted] = vout
    missing = [level for level in levels if level not in found]
    if missing:
        raise ModelError(f"no settled output at {', '.join(f'{level:g} V' for level in missing)}")
    return [found[level] for level in levels]


def agreement_mv(model, transistors):
    """Largest difference of the model's settled output against the transistors', level by level."""
    if len(model) != len(transistors) or not model:
        raise ModelError(f"{len(model)} model levels against {len(transistors)} transistor levels")
    return 1e3 * max(abs(a - b) for a, b in zip(model, transistors))


def compared(label, model, transistors):
    """Prints the settled outputs level by level and returns their largest difference in mV."""
    print(f"settled output, {label}: level_v model_v transistors_v difference_mv")
    for level, a, b in zip(LEVELS, model, transistors):
        print(f"  {level:6.3f} {a:9.5f} {b:9.5f} {1e3 * (a - b):8.3f}")
    return agreement_mv(model, transistors)


def transistor_pairs(wave):
    """(level, vout) of every held sample of the input, after the power-up periods."""
    found = held.samples(wave)[1:]
    return [(sample.vin, sample.vout) for sample in found if sample.source == "in"]


# SNDR

def _folded(bin_, samples):
    bin_ %= samples
    return samples - bin_ if bin_ > samples // 2 else bin_


def sndr(values, cycles, harmonics=HARMONICS):
    """SNDR of a coherently sampled sine with its noise and distortion parts.

    The power of the signal bin, of the harmonic bins (folded) and of every other bin but DC is summed
    from the FFT. Returns dB figures and the rms of the signal, noise and distortion in volts.
    """
    values = np.asarray(values, dtype=float)
    samples = len(values)
    if samples < 16 or not np.all(np.isfinite(values)):
        raise ModelError(f"{samples} samples, or a sample that is not finite")
    if math.gcd(cycles, samples) != 1 or not 0 < cycles < samples // 2:
        raise ModelError(f"{cycles} cycles in {samples} samples are not coherent")
    spectrum = np.fft.rfft(values - np.mean(values))
    power = np.abs(spectrum) ** 2 * 2 / samples ** 2
    if samples % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0
    signal = power[cycles]
    harmonic_bins = {_folded(order * cycles, samples) for order in harmonics} - {0, cycles}
    distortion = sum(power[bin_] for bin_ in harmonic_bins)
    noise_power = float(np.sum(power)) - signal - distortion
    if signal <= 0 or noise_power + distortion <= 0:
        raise ModelError("no signal, or a spectrum with nothing but the signal")
    return {
        "sndr_db": 10 * math.log10(signal / (noise_power + distortion)),
        "snr_db": 10 * math.log10(signal / noise_power) if noise_power > 0 else math.inf,
        "thd_db": 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        "signal_v": math.sqrt(signal),
        "noise_v": math.sqrt(max(noise_power, 0.0)),
        "distortion_v": math.sqrt(distortion),
    }


# Runs

def compose(template, header, cells, root, lines_before=()):
    """A deck from a bench file: its title, the corner's header, the cells, then its own lines, with
    cells/bsw.spice taken from the cells written for this run and other includes made absolute."""
    with open(os.path.join(root, template)) as handle:
        text = handle.read().splitlines()
    deck = [text[0], f".include {header}", f".include {cells}", *lines_before]
    for line in text[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] == "cells/bsw.spice":
                continue
            line = f".include {os.path.join(root, words[1])}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def run_deck(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if status.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {status.returncode}), see {log}")
    if re.search(r"^\s*(Error|error):", output, re.MULTILINE):
        raise ModelError(f"ngspice reported an error on {deck}, see {log}")
    return output


def run_icarus(folder, name, bench, root, parameters, defines=()):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write(",\n".join(f"      .{key}({float(value)!r})" for key, value in parameters.items()) + "\n")
    binary = os.path.join(folder, f"{name}.vvp")
    sources = [os.path.join(root, bench)] + [os.path.join(root, path) for path in MODEL_FILES]
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", folder, *defines, "-o", binary, *sources],
                              capture_output=True, text=True)
    if compile_.returncode != 0 or compile_.stderr.strip():
        raise ModelError(f"iverilog failed on {bench}: {compile_.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise ModelError(f"vvp failed on {bench}: {result.stderr.strip()[-500:]}")
    return result.stdout


def model_samples(output):
    """Held model outputs from the `sample ...` lines of a testbench, each line's numbers as a tuple."""
    rows = []
    for line in output.splitlines():
        if line.startswith("sample"):
            try:
                rows.append(tuple(float(word) for word in line.split()[1:]))
            except ValueError as error:
                raise ModelError(f"garbled sample line {line!r}") from error
    if not rows:
        raise ModelError("the model printed no samples")
    if not all(np.all(np.isfinite(row)) for row in rows):
        raise ModelError("a model sample is not finite")
    return rows


def block_parameters(folder, header, cells, root):
    """Model parameters from the switch, loop, offset and noise runs."""
    text = run_deck(os.path.join(folder, "ron"), "ron", compose("benches/bsw_ron.sp", header, cells, root))
    ron = ron_table(text)
    ron_middle = ron[RON_LEVELS.index(1.65)]
    print("switch on-resistance: " + ", ".join(f"{value:.1f} Ohm at {level:g} V"
                                               for level, value in zip(RON_LEVELS, ron)))

    noise_folder = os.path.join(folder, "noise")
    run_deck(noise_folder, "noise", compose("benches/noise.sp", header, cells, root))
    with open(os.path.join(noise_folder, "noise_measure.log"), "w") as handle:
        with contextlib.redirect_stdout(handle):
            found = noise.bench(noise_folder)
    cs, cf, cp = found["cs"], found["cf"], found["cpa"] + 20e-15
    beta = cf / (cs + cf + cp)
    print(f"Cs {1e15 * cs:.2f} fF, Cf {1e15 * cf:.2f} fF, vx to ground {1e15 * cp:.2f} fF with its wire, "
          f"hold feedback factor {beta:.4f}")
    print(f"input-referred noise {found['vn_in_uv']:.1f} uV rms (track {found['track_uv']:.1f}, "
          f"hold {found['hold_uv']:.1f})")

    ron_line = [f".param ron={ron_middle:.6g}"]
    text = run_deck(os.path.join(folder, "loop"), "loop",
                    compose("benches/model_loop.sp", header, cells, root, ron_line))
    loop = figures(text, ("amp_a0", "loop_ugf_hz"))
    a0 = loop["amp_a0"]
    if a0 <= 0 or loop["loop_ugf_hz"] <= 0:
        raise ModelError(f"gain {a0:.4g} or loop crossing {loop['loop_ugf_hz']:.4g} Hz is not positive")
    gbw = loop["loop_ugf_hz"] / beta
    print(f"amplifier gain over the swing {a0:.0f}, hold loop crossing {loop['loop_ugf_hz'] / 1e6:.3f} MHz: "
          f"GBW {gbw / 1e6:.3f} MHz")

    offset_folder = os.path.join(folder, "offset")
    run_deck(offset_folder, "offset", compose("benches/model_offset.sp", header, cells, root, ron_line))
    offset, rates = offset_and_slew(read_raw(os.path.join(offset_folder, "offset.raw")))
    slew, _ = slowest(rates)
    print(f"output offset {1e3 * offset:.3f} mV, slew {rates['up'] / 1e6:.2f} V/us up, "
          f"{rates['down'] / 1e6:.2f} V/us down")

    parameters = {f"RON_{index}": value for index, value in enumerate(ron)}
    parameters.update(CS=cs, CF=cf, CP=cp, A0=a0, GBW=gbw, SLEW=slew, OFFSET=offset,
                      NOISE_RMS=1e-6 * found["vn_in_uv"])
    figures_out = {"ron_max_ohm": max(ron), "ron_min_ohm": min(ron), "a0": a0, "gbw_mhz": gbw / 1e6,
                   "slew_v_us": slew / 1e6, "offset_mv": 1e3 * offset, "cs_ff": 1e15 * cs, "cf_ff": 1e15 * cf,
                   "cp_ff": 1e15 * cp, "noise_in_uv": found["vn_in_uv"]}
    return parameters, figures_out


def transistor_levels(folder, header, cells, root):
    run_deck(os.path.join(folder, "track"), "track", compose("benches/model_levels.sp", header, cells, root))
    wave = read_raw(os.path.join(folder, "track", "wave.raw"))
    return settled_levels(transistor_pairs(wave))


def model_levels(folder, root, parameters, vdd):
    defines = [f"-Ptb_levels.VDD={vdd}"]
    output = run_icarus(os.path.join(folder, "icarus"), "levels", "model/tb_levels.sv", root, parameters, defines)
    return settled_levels([row[:2] for row in model_samples(output)])


def shipped_levels(folder, root, vdd):
    """The model at the defaults written in its file, without noise, at the five levels."""
    return model_levels(os.path.join(folder, "shipped"), root, {"NOISE_RMS": 0.0}, vdd)


def model_sine(folder, root, parameters, vdd, samples=SINE_SAMPLES, cycles=SINE_CYCLES, settle=4):
    defines = [f"-Ptb_sine.VDD={vdd}", f"-Ptb_sine.SAMPLES={samples}", f"-Ptb_sine.CYCLES={cycles}",
               f"-Ptb_sine.AMPLITUDE={SINE_AMPLITUDE}", f"-Ptb_sine.SETTLE={settle}"]
    output = run_icarus(os.path.join(folder, "icarus"), "sine", "model/tb_sine.sv", root, parameters, defines)
    values = [row[0] for row in model_samples(output)]
    if len(values) != samples:
        raise ModelError(f"{len(values)} sine samples, {samples} expected")
    return sndr(values, cycles)


def transistor_sine(folder, header, cells, root):
    run_deck(os.path.join(folder, "sine"), "sine", compose("benches/model_sine.sp", header, cells, root))
    found = held.samples(read_raw(os.path.join(folder, "sine", "wave.raw")))[CHECK_SKIP:]
    if len(found) != CHECK_SAMPLES:
        raise ModelError(f"{len(found)} transistor samples, {CHECK_SAMPLES} expected")
    held._require_sources(found)
    return sndr([sample.vout for sample in found], CHECK_CYCLES)


def _print_sndr(label, found):
    print(f"{label}: SNDR {found['sndr_db']:.2f} dB, SNR {found['snr_db']:.2f} dB, THD {found['thd_db']:.2f} dB, "
          f"noise {1e6 * found['noise_v']:.1f} uV, distortion {1e6 * found['distortion_v']:.1f} uV at the output")


def check(folder, header, cells, root, vdd):
    """SNDR of the transistors and of the model on the same 64-sample sine."""
    parameters, _ = block_parameters(folder, header, cells, root)
    quiet = dict(parameters, NOISE_RMS=0.0)
    model_quiet = model_sine(folder, root, quiet, vdd, CHECK_SAMPLES, CHECK_CYCLES, CHECK_SKIP)
    model_noisy = model_sine(folder, root, parameters, vdd, CHECK_SAMPLES, CHECK_CYCLES, CHECK_SKIP)
    transistors = transistor_sine(folder, header, cells, root)
    _print_sndr("transistors", transistors)
    _print_sndr("model without noise", model_quiet)
    _print_sndr("model with noise", model_noisy)
    return {"check_transistors_sndr_db": transistors["sndr_db"], "check_model_sndr_db": model_quiet["sndr_db"],
            "check_model_noise_sndr_db": model_noisy["sndr_db"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("--check", action="store_true",
                        help="the transistors and the model on a 64-sample sine, in place of the bench")
    options = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"model: {error} is not set", file=sys.stderr)
        return 2
    root = os.getcwd()

    try:
        cells = os.path.join(folder, "model_cells.spice")
        with open(cells, "w") as handle:
            handle.write("\n".join(leaf_cells(root, netlist)))

        if options.check:
            found = check(folder, header, cells, root, vdd)
            for name, value in found.items():
                print(f"{name} = {value:.6g}")
            return 0

        parameters, found = block_parameters(folder, header, cells, root)
        with open(os.path.join(folder, "model_params.txt"), "w") as handle:
            handle.writelines(f"{key} = {float(value)!r}\n" for key, value in parameters.items())

        model = model_levels(folder, root, parameters, vdd)
        transistors = transistor_levels(folder, header, cells, root)
        found["agree_mv"] = compared("model at this corner's figures", model, transistors)
        shipped = shipped_levels(folder, root, vdd)
        found["defaults_agree_mv"] = compared("model at its shipped defaults", shipped, transistors)

        sine = model_sine(folder, root, parameters, vdd)
        found.update(sndr_db=sine["sndr_db"], snr_db=sine["snr_db"], thd_db=sine["thd_db"],
                     noise_out_uv=1e6 * sine["noise_v"], distortion_out_uv=1e6 * sine["distortion_v"])
    except (ModelError, StressError, NetlistError, RawError, held.MeasureError, noise.MeasureError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
