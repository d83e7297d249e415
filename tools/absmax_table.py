"""Table of the absolute-maximum runs, one line a level and corner, as reStructuredText.

Usage: python3 tools/absmax_table.py [ROOT], where ROOT is the project root of a `make absmax` run (default
this tree).
"""

import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from markers import list_table  # noqa: E402

FIGURES = ["junction_fwd_v", "v5_max_v", "v18_max_v", "err_mv"]
NAMES = {"junction_fwd_v": "junction", "v5_max_v": "5 V pair", "v18_max_v": "1.8 V pair", "err_mv": "held error"}


class TableError(Exception):
    pass


def limits(config):
    found = {}
    for row in tomllib.loads(config.read_text()).get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench == "absmax" and "max" in row:
            found.setdefault(figure, row["max"])
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise TableError(f"{config}: no limit for {', '.join(missing)}")
    return found


def read_log(text):
    """Corner, level and either the figures with the device behind each, or why the run stopped."""
    header = re.search(r"^corner (\S+), input (\S+) V, supply (\S+) V", text, re.MULTILINE)
    if not header:
        raise TableError("no corner and input line")
    result = {"corner": header.group(1), "level": float(header.group(2)), "supply": float(header.group(3)),
              "figures": {}, "where": {}, "stop": None}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        if name in FIGURES:
            result["figures"][name] = float(value)
    for name, where in re.findall(r"^  (\w+): \S+ at (.+)$", text, re.MULTILINE):
        result["where"][name] = where.strip()
    stop = re.search(r"^absmax: (.+)$", text, re.MULTILINE)
    if stop:
        result["stop"] = stop.group(1)
    elif len(result["figures"]) != len(FIGURES):
        raise TableError("neither every figure nor a reason for stopping")
    return result


def verdict(run, bounds):
    if run["stop"]:
        message = run["stop"]
        time = re.search(r"stopped at ([\d.]+) ns", message)
        node = re.search(r'trouble with node "([^"]+)"', message)
        if time and node:
            return f"stops at {float(time.group(1)):g} ns, timestep too small at {node.group(1)}"
        return message
    broken = []
    for figure in FIGURES:
        if run["figures"][figure] > bounds[figure]:
            where = run["where"].get(figure)
            broken.append(f"{NAMES[figure]} over {bounds[figure]:g}" + (f" ({where})" if where else ""))
    return ", ".join(broken) if broken else "within every rule"


def table(runs, bounds):
    rows = [["Input (V)", "Corner", "Junction forward (V)", "5 V pair (V)", "1.8 V pair, 1 ns (V)",
             "Held error (mV)", "Result"]]
    for run in runs:
        values = [f"{run['figures'][figure]:g}" if figure in run["figures"] else "" for figure in FIGURES]
        rows.append([f"{run['level']:g}", run["corner"]] + values + [verdict(run, bounds)])
    return list_table(rows)


def collect(root):
    folder = root / "build" / "signoff" / "absmax" / "spec" / "absmax"
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise TableError(f"no runs in {folder}")
    runs = []
    for log in logs:
        try:
            runs.append(read_log(log.read_text()))
        except TableError as error:
            raise TableError(f"{log}: {error}") from error
    order = {name: index for index, name in enumerate(["tt", "ss_cold", "ss_hot", "ff_hot"])}
    return sorted(runs, key=lambda run: (run["level"], order.get(run["corner"], len(order)), run["corner"]))


def main(argv):
    root = pathlib.Path(argv[1]).resolve() if len(argv) > 1 else pathlib.Path(__file__).resolve().parent.parent
    try:
        bounds = limits(root / "absmax" / "absmax.toml")
        print(table(collect(root), bounds))
    except (TableError, OSError, KeyError, ValueError) as error:
        print(f"absmax_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
