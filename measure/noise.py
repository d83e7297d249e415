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
# Devices that match none land in "other", which is printed with their names.
GROUPS = [
    ("input pair", r"xamp\w*", r"xm[12][a-z]?"),
    ("mirror load", r"xamp\w*", r"xm[34][a-z]?"),
    ("tail and its bias", r"xamp\w*", r"xm(5[a-z]?|8|9|10|11)"),
    ("second stage", r"xamp\w*", r"xm6[a-z]?"),
    ("output sink", r"xamp\w*", r"xm7[a-z]?"),
    ("nulling resistor", r"xamp\w*", r"xrz"),
    ("bias cell", r"xb\w*", r".*"),
    ("S_az", r"xatt\w*", r"x\w*az\w*"),
    ("S_gnd", r"xatt\w*", r"xngnd\w*"),
    ("top feed resistor", r"", r"rtop\w*"),
    ("vcm source resistor", r"", r"rcm\w*"),
    ("bench resistors", r"", r"r\w*"),
]

# Instances that the noise bench only measures, with no path to its outputs
ISOLATED = ("xsw", "xattc")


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


def input_referred(track_out, hold_out):
    """Track and hold terms and their root sum of squares, in uV at the input.

    Both arguments are rms output noise in volts: the frozen charge of track over Cf, and the
    output in hold.
    """
    track = 1e6 * track_out * GAIN_HOLD
    hold = 1e6 * hold_out * GAIN_HOLD
    return {"track_uv": track, "hold_uv": hold, "vn_in_uv": math.hypot(track, hold)}


def _agree(values, name, expected):
    found = _positive(values, name)
    if abs(found / expected - 1) > 1e-6:
        raise MeasureError(f"{name} is {found:.6g}, expected {expected:.6g}: a measured value was not applied")
    return found


def _isolated(devices, state):
    for device, term in devices.items():
        parts = device.split(".")
        if len(parts) > 2 and parts[1] in ISOLATED and term != 0:
            raise MeasureError(f"{state}: {device} has no path to the output but gives {term:.4g} V")


def _read(folder, name):
    return read_raw(os.path.join(folder, name))


def _print_groups(state, total, devices):
    found = groups(devices)
    order = [label for label, _, _ in GROUPS] + ["other"]
    for label in order:
        if found.get(label, 0.0) > 0:
            print(f"{state} {label}: {1e6 * found[label]:.4g} uV")
    for device, term in sorted(devices.items()):
        if term > 0 and group_of(device) == "other":
            print(f"{state} other, {device}: {1e6 * term:.4g} uV")
    print(f"{state} total: {1e6 * total:.5g} uV")
    return found


def bench(folder):
    point = _read(folder, "noise_op.raw")
    temp_k, ron, cs, cf, cpa = (_positive(point, name) for name in ("temp_k", "ron", "cs", "cf", "cpa"))
    _agree(point, "rfeed_track", 1e3 + ron)
    _agree(point, "rfeed_hold", 100 + ron)
    _agree(point, "cint", cf)

    track_out, track_devices = contributions(_read(folder, "noise_track.raw"))
    hold_out, hold_devices = contributions(_read(folder, "noise_hold.raw"))
    slow_out, slow_devices = contributions(_read(folder, "noise_hold_lf.raw"))
    _isolated(track_devices, "track")
    _isolated(hold_devices, "hold")
    if slow_out > hold_out * (1 + SUM_TOLERANCE):
        raise MeasureError(f"hold noise below 1 kHz ({slow_out:.4g} V) exceeds the whole band ({hold_out:.4g} V)")

    print(f"switch on-resistance {ron:.1f} Ohm, Cs {1e15 * cs:.1f} fF, Cf {1e15 * cf:.1f} fF, "
          f"vx to ground in atten {1e15 * cpa:.1f} fF")
    track_groups = _print_groups("track", track_out, track_devices)
    _print_groups("hold", hold_out, hold_devices)
    slow_groups = _print_groups("hold below 1 kHz", slow_out, slow_devices)

    top = 1e6 * GAIN_HOLD * track_groups.get("top feed resistor", 0.0)
    print(f"top-plate part of the track term {top:.4g} uV at the input, against kT/Cs of "
          f"{kt_c_uv(temp_k, cs):.4g} uV, which is not added")
    slow_saz = slow_groups.get("S_az", 0.0)
    print(f"S_az gives {1e6 * slow_saz:.4g} uV of the hold output below 1 kHz, where only the 1 GOhm of "
          f"the bench holds vx; it is left in")
    print(f"hold_saz_below_1k_uv = {1e6 * GAIN_HOLD * slow_saz:.4f}")
    figures = input_referred(track_out, hold_out)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return {**figures, "cs": cs, "cf": cf, "cpa": cpa, "ron": ron}


def rc(folder):
    point = _read(folder, "rc_op.raw")
    temp_k, capacitance = _positive(point, "temp_k"), _positive(point, "cap")
    total, devices = contributions(_read(folder, "noise_rc.raw"))
    _print_groups("rc", total, devices)
    expected = kt_c_uv(temp_k, capacitance)

    point = _read(folder, "charge_op.raw")
    names = ("temp_k", "cs_element", "cf_element", "cpa_element", "cpm_element", "cs", "cf", "cpa")
    values = {name: _positive(point, name) for name in names}
    _agree(point, "cint", values["cf"])
    charge, devices = contributions(_read(folder, "noise_charge.raw"))
    _print_groups("charge", charge, devices)
    print(f"measured Cs {1e15 * values['cs']:.1f} fF, Cf {1e15 * values['cf']:.1f} fF, "
          f"vx to ground {1e15 * values['cpa']:.1f} fF")
    node = sum(values[name] for name in ("cs_element", "cf_element", "cpa_element", "cpm_element"))
    charge_expected = 1e6 * math.sqrt(BOLTZMANN * values["temp_k"] * node) / values["cf_element"]

    print(f"rc_uv = {1e6 * total:.4f}")
    print(f"rc_expected_uv = {expected:.4f}")
    print(f"rc_err_pct = {100 * abs(1e6 * total / expected - 1):.4f}")
    print(f"charge_uv = {1e6 * charge:.4f}")
    print(f"charge_expected_uv = {charge_expected:.4f}")
    print(f"charge_err_pct = {100 * abs(1e6 * charge / charge_expected - 1):.4f}")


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
