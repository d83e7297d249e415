"""Input-referred noise of the track-and-hold from the integrated .noise plots of its bench."""

import math
import os
import re
import sys

from measure.raw import RawError, read_raw

BOLTZMANN = 1.380649e-23
SUM_TOLERANCE = 1e-3
GAIN_HOLD = 3.0
TOTAL = "onoise_total"

# Parts that ngspice lists under a device's own total (BSIM4 sources, resistor thermal and 1/f).
COMPONENTS = {"1overf", "flicker", "thermal", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd",
              "rbps", "rbsb", "rd", "rg", "rs"}

# Groups by bench instance and the device inside it, first match wins
GROUPS = [
    ("input pair", r"xamp\w*", r"xm[12][a-z]?"),
    ("mirror load", r"xamp\w*", r"xm[34][a-z]?"),
    ("tail and its bias", r"xamp\w*", r"xm(5[a-z]?|8|9|10|11)"),
    ("second stage", r"xamp\w*", r"xm6[a-z]?"),
    ("output sink", r"xamp\w*", r"xm7[a-z]?"),
    ("nulling resistor", r"xamp\w*", r"xrz"),
    ("bias cell", r"xb\w*", r".*"),
    ("S_az", r"xatt\w*", r"x[np]az"),
    ("S_gnd", r"xatt\w*", r"xngnd"),
    ("source resistors", r"", r"r\w*"),
]


class MeasureError(Exception):
    pass


def _split_parent(name, names):
    """The device whose total lists `name` as a part, or None when `name` is a device itself."""
    for separator in "._":
        head, found, tail = name.rpartition(separator)
        if found and head in names:
            return head
        if found and tail in COMPONENTS:
            raise MeasureError(f"{name} is listed without the total of its device {head}")
    return None


def contributions(plot, total=TOTAL):
    """Total rms output noise and the rms contribution of each device, from one integrated plot.

    The device terms must be finite, not negative, and add up in power to the total.
    """
    if total not in plot:
        raise MeasureError(f"the plot has no {total}")
    value = float(plot[total][0])
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{total} is {value}")

    prefix = len(total) + 1
    entries = {}
    for name, vector in plot.items():
        if name.startswith(total) and name != total and name[len(total)] in "._":
            entries[name[prefix:]] = float(vector[0])
    devices = {}
    for name, term in entries.items():
        if not math.isfinite(term):
            raise MeasureError(f"contribution of {name} is {term}")
        if term < 0:
            raise MeasureError(f"contribution of {name} is negative ({term:.4g} V)")
        if _split_parent(name, entries) is None:
            devices[name] = term
    if not devices:
        raise MeasureError("the plot holds no device contributions")

    power = sum(term ** 2 for term in devices.values())
    if abs(power / value ** 2 - 1) > SUM_TOLERANCE:
        raise MeasureError(f"device contributions add up to {math.sqrt(power):.6g} V, "
                           f"the total is {value:.6g} V")
    return value, devices


def group_of(device):
    parts = device.split(".")
    instance = parts[1] if len(parts) > 2 else ""
    inner = parts[2] if len(parts) > 2 else parts[0]
    for label, top, pattern in GROUPS:
        if re.fullmatch(top, instance) and re.fullmatch(pattern, inner):
            return label
    return "other"


def groups(devices):
    """Root sum of squares of the device contributions in each group."""
    power = {}
    for device, term in devices.items():
        label = group_of(device)
        power[label] = power.get(label, 0.0) + term ** 2
    return {label: math.sqrt(value) for label, value in power.items()}


def _positive(values, name):
    if name not in values:
        raise MeasureError(f"the operating point lacks {name}")
    value = float(values[name][0])
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} is {value}")
    return value


def kt_c_uv(temp_k, capacitance):
    return 1e6 * math.sqrt(BOLTZMANN * temp_k / capacitance)


def vx_gain(cs, cf, cp):
    """Input-referred weight of the noise frozen on vx: 1 + (Cs + Cp)/Cf at the output, 3 at the input."""
    return GAIN_HOLD * (1 + (cs + cp) / cf)


def input_referred(track_vx, hold_out, temp_k, cs, cf, cp):
    """kT/Cs, track and hold terms and their root sum of squares, in uV at the input."""
    kt_cs = kt_c_uv(temp_k, cs)
    track = 1e6 * track_vx * vx_gain(cs, cf, cp)
    hold = 1e6 * hold_out * GAIN_HOLD
    return {"kt_cs_uv": kt_cs, "track_uv": track, "hold_uv": hold,
            "vn_in_uv": math.sqrt(kt_cs ** 2 + track ** 2 + hold ** 2)}


def _read(folder, name):
    return read_raw(os.path.join(folder, name))


def _print_groups(state, total, devices):
    found = groups(devices)
    order = [label for label, _, _ in GROUPS] + ["other"]
    for label in order:
        if label in found and (label != "other" or found[label] > 0):
            print(f"{state} {label}: {1e6 * found[label]:.4g} uV")
    print(f"{state} total: {1e6 * total:.5g} uV")


def bench(folder):
    point = _read(folder, "noise_op.raw")
    temp_k, cs, cf, cp = (_positive(point, name) for name in ("temp_k", "cs", "cf", "cp"))
    track_vx, track_devices = contributions(_read(folder, "noise_track.raw"))
    hold_out, hold_devices = contributions(_read(folder, "noise_hold.raw"))
    _print_groups("track", track_vx, track_devices)
    _print_groups("hold", hold_out, hold_devices)
    print(f"Cs {1e15 * cs:.1f} fF, Cf {1e15 * cf:.1f} fF, vx parasitic {1e15 * cp:.1f} fF, "
          f"vx noise counted {vx_gain(cs, cf, cp):.4f} times")
    for name, value in input_referred(track_vx, hold_out, temp_k, cs, cf, cp).items():
        print(f"{name} = {value:.4f}")


def rc(folder):
    point = _read(folder, "rc_op.raw")
    temp_k, capacitance = _positive(point, "temp_k"), _positive(point, "cap")
    total, devices = contributions(_read(folder, "noise_rc.raw"))
    _print_groups("rc", total, devices)
    expected = kt_c_uv(temp_k, capacitance)
    print(f"rc_uv = {1e6 * total:.4f}")
    print(f"rc_expected_uv = {expected:.4f}")
    print(f"rc_err_pct = {100 * abs(1e6 * total / expected - 1):.4f}")


def main(argv):
    mode = argv[1] if len(argv) > 1 else "bench"
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    if mode not in ("bench", "rc"):
        print("usage: python3 -m measure.noise [bench|rc] [DIR]", file=sys.stderr)
        return 2
    try:
        if mode == "bench":
            bench(folder)
        else:
            rc(folder)
    except (MeasureError, RawError) as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
