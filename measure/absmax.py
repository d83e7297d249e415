"""Held output and device stress of the whole macro with a steady input at or past the ends of its range."""

import argparse
import os
import re
import subprocess
import sys

from measure import stress
from measure.held import MeasureError, samples
from measure.netlist import NetlistError
from measure.raw import RawError, read_raw

STOP = 4.01e-6
SOURCE_RESISTANCE = "1k"
HELD_VECTORS = ["vdd", "clk_a", "vsrc_a", "vref_a", "vout_a", "xa.xth.en_in", "xa.xth.en_gnd", "xa.xth.en_ref"]


class AbsmaxError(Exception):
    pass


def write_deck(path, header, cells, root, supply, level, nets):
    lines = [
        f"Steady input of {level:g} V at {supply:g} V supply",
        ".option num_threads=1",
        f".include {header}",
        f".include {cells}",
        f".include {os.path.join(root, 'cells', 'track_hold.spice')}",
        f".include {os.path.join(root, 'benches', 'fixture.spice')}",
        f"Vdd vdd 0 {supply:g}",
        f"Vclk clk_a 0 pulse(0 {supply:g} 0 1n 1n 499n 1u)",
        "Vref vref_a 0 1.65",
        f"Vsel sel_a 0 {supply:g}",
        f"Vin vsrc_a 0 dc {level:g}",
        f"Xa vsrc_a vref_a clk_a sel_a 0 0 vout_a vdd 0 th_bench rsrc={SOURCE_RESISTANCE}",
        ".control",
    ]
    saved = ["time"] + sorted(set(nets) | set(HELD_VECTORS))
    for start in range(0, len(saved), 20):
        lines.append("save " + " ".join(saved[start:start + 20]))
    lines += [f"tran 1n {STOP:g}", "write wave.raw", ".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def stopped_at(t, stop=STOP):
    """None when the run reached its stop time, else the last time it reached."""
    end = float(t[-1])
    return None if end >= stop * (1 - 1e-6) else end


def line_error_mv(found, start):
    """Largest held-output error against the ideal line over the samples taken from `start` on."""
    used = [sample for sample in found if sample.t_hold >= start]
    if not used:
        raise MeasureError(f"no held sample after {start:g} s")
    for sample in used:
        if sample.source != "in":
            raise MeasureError(f"the sample held at {sample.t_hold:.4g} s did not take the input")
    return 1e3 * max(abs(sample.error) for sample in used), used


def first_error(log):
    """The line of an ngspice log that says why the analysis stopped."""
    for pattern in (r"timestep too small|singular|aborted", r"error"):
        found = [line.strip() for line in log.splitlines() if re.search(pattern, line, re.IGNORECASE)]
        if found:
            return found[0]
    return "no error line in the log"


def run(level, supply, folder, header, netlist, root):
    texts = stress.leaf_cells(root, netlist)
    cells = os.path.join(folder, "absmax_cells.spice")
    with open(cells, "w") as handle:
        handle.write("\n".join(texts))
    devices = stress.fixture_devices(root, texts)
    deck = os.path.join(folder, "absmax.sp")
    write_deck(deck, header, cells, root, supply, level, stress.needed_nets(devices))
    log = os.path.join(folder, "absmax.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    raw = os.path.join(folder, "wave.raw")
    if not os.path.exists(raw):
        raise AbsmaxError(f"ngspice wrote no waveform (exit {status.returncode}): {first_error(text)}")
    wave = read_raw(raw)
    end = stopped_at(wave["time"])
    if end is not None:
        raise AbsmaxError(f"the run stopped at {end * 1e9:.3f} ns of {STOP * 1e9:.0f} ns: {first_error(text)}")
    if status.returncode != 0:
        raise AbsmaxError(f"ngspice failed (exit {status.returncode}): {first_error(text)}")
    return stress.judge(devices, wave, stress.JUDGE_FROM), samples(wave)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.absmax")
    parser.add_argument("--supply", default="corner", help="volts, or 'corner' for SIGNOFF_VDD")
    parser.add_argument("--level", help="input in volts, default SIGNOFF_VIN")
    options = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"] if options.supply == "corner" else options.supply)
        level = float(options.level if options.level is not None else os.environ["SIGNOFF_VIN"])
    except KeyError as error:
        print(f"absmax: {error} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"absmax: {error}", file=sys.stderr)
        return 2

    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, input {level:g} V, supply {supply:g} V", flush=True)
    try:
        (worst, counted), found = run(level, supply, folder, header, netlist, os.getcwd())
        error_mv, used = line_error_mv(found, stress.JUDGE_FROM)
    except (AbsmaxError, MeasureError, stress.StressError, NetlistError, RawError) as error:
        print(f"absmax: {error}", file=sys.stderr)
        return 1

    print(f"{counted['mos5']} 5 V MOS, {counted['mos18']} 1.8 V MOS, {counted['diode']} diodes,"
          f" judged from {stress.JUDGE_FROM:g} s")
    for key, (value, where) in worst.items():
        print(f"  {key}: {value:.4f} at {where}")
    print("held samples: t_end_us vin_v vout_v ideal_v error_mv")
    for sample in used:
        print(f"  {sample.t_end * 1e6:8.3f} {sample.vin:7.4f} {sample.vout:9.5f} {sample.ideal:9.5f}"
              f" {1e3 * sample.error:9.3f}")
    for key in ("junction_fwd_v", "v5_max_v", "v18_max_v"):
        print(f"{key} = {worst[key][0]:.4f}")
    print(f"err_mv = {error_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
