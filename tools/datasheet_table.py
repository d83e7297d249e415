"""Write the electrical characteristics of doc/datasheet.rst from a full sign-off run, between its markers.

Usage: python3 tools/datasheet_table.py ROOT, where ROOT is the project root of the run (a clone that ran
make check). Minimum and maximum are over the four corners (and the mismatch samples where the row has them),
typical is the tt value.
"""

import csv
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from markers import replace_between  # noqa: E402

START = ".. characteristics:start"
END = ".. characteristics:end"

WHOLE = "transistors, extracted switch core"
# row of the specification, parameter, condition, source
ROWS = [
    ("settling", "Settling error at the end of hold", "full-scale step, 1 MS/s", WHOLE),
    ("settling_sar", "Settling error, ADC array switched", "0 V then 3.47 V", WHOLE),
    ("inl", "INL, input-referred", "33 levels, 0 to 3.3 V", WHOLE),
    ("noise", "Noise, input-referred rms", "105 C, kT/C and .noise estimate", WHOLE),
    ("sndr", "SNDR", "3.0 Vpp, 244.87 kHz, 1 MS/s", "model, parameters from block runs"),
    ("model_agreement", "Model against transistors", "settled output, five levels", "model and transistors"),
    ("offset_corners", "Offset, input-referred", "", WHOLE),
    ("gain_error_corners", "Gain error", "", WHOLE),
    ("offset", "Offset over mismatch", "30 samples at tt", WHOLE),
    ("gain_error", "Gain error over mismatch", "30 samples at tt", WHOLE),
    ("function", "Held output against the ideal line", "five levels and the test samples", WHOLE),
    ("power", "Supply power", "1 MS/s", WHOLE),
    ("startup", "Start-up", "supply ramp, 3.3 V at the input", WHOLE),
    ("hold_after_clk", "vout held after the sampling clk edge", "", "transistors, clock generator"),
    ("bsw_ron", "Input switch on-resistance", "0 to 3.47 V", "transistors, extracted switch core"),
    ("pm_hold", "Phase margin in hold", "", "transistors, amplifier and attenuator"),
    ("pm_track", "Phase margin in track", "", "transistors, amplifier and attenuator"),
    ("stress_5v", "Largest 5 V device pair voltage", "1.98 V supply, 3.47 V in", WHOLE),
    ("stress_1v8", "Largest 1.8 V device pair voltage, held 1 ns", "1.98 V supply, 3.47 V in, track_hold", WHOLE),
    ("seq_stress_1v8", "Largest 1.8 V device pair voltage, held 1 ns", "1.98 V supply, test sequence",
     "transistors, sequencer in kit cells"),
    ("input_current_average", "Input current, average", "largest of 0 to 3.47 V", WHOLE),
    ("input_current_hold", "Input current in hold", "largest of 0 to 3.47 V", WHOLE),
]

INPUT_START = ".. input-current:start"
INPUT_END = ".. input-current:end"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError) as error:
                raise SystemExit(f"{path}: unreadable record {record}") from error
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def number(value):
    return f"{value:.4g}"


def table(values):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Condition",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - From",
    ]
    missing = []
    for row, parameter, condition, source in ROWS:
        if row not in values:
            missing.append(row)
            continue
        found = values[row]
        numbers = [value for _, value, _ in found]
        typical = sorted({value for where, value, _ in found if where.split()[0] == "tt"})
        lines += [
            f"   * - {parameter}",
            f"     - {condition}",
            f"     - {number(min(numbers))}",
            f"     - {number(typical[0]) if len(typical) == 1 else ''}",
            f"     - {number(max(numbers))}",
            f"     - {found[0][2]}",
            f"     - {source}",
        ]
    return "\n".join(lines), missing


def read_input_current(text):
    """Level, average (uA) and hold current (nA) of each line of the input_current bench's log."""
    lines = text.splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if line.startswith("input current:"))
    except StopIteration:
        raise SystemExit("the input_current log has no table") from None
    found = []
    for line in lines[first + 1:]:
        words = line.split()
        if not line.startswith("  ") or len(words) != 4:
            break
        level, _, average, hold = (float(word) for word in words)
        found.append((level, average, hold))
    if not found:
        raise SystemExit("the input_current log has an empty table")
    return found


def input_tables(root):
    data = {}
    for corner in CORNERS:
        log = root / "build" / "signoff" / "sampler" / "spec" / "input_current" / corner / "post.log"
        if not log.is_file():
            raise SystemExit(f"no input_current log {log}")
        data[corner] = read_input_current(log.read_text())
    levels = [level for level, _, _ in data["tt"]]
    for corner, found in data.items():
        if [level for level, _, _ in found] != levels:
            raise SystemExit(f"input_current at {corner} has other levels than at tt")

    blocks = []
    for title, column, unit in (("Average over a period", 1, "uA"), ("Last 200 ns of hold", 2, "nA")):
        lines = [".. list-table:: " + title + " (" + unit + ")", "   :header-rows: 1", "", "   * - Input (V)"]
        lines += [f"     - {corner}" for corner in CORNERS]
        for index, level in enumerate(levels):
            lines.append(f"   * - {level:g}")
            lines += [f"     - {number(data[corner][index][column])}" for corner in CORNERS]
        blocks.append("\n".join(lines))
    return blocks


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/datasheet_table.py ROOT", file=sys.stderr)
        return 2
    source = pathlib.Path(argv[1]).resolve()
    run = source / "build" / "signoff" / "sampler" / "spec"
    values = read_values(run / "values.csv")
    body, missing = table(values)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=source, capture_output=True,
                            text=True, check=True).stdout.strip()
    note = (f"Written by tools/datasheet_table.py from `signoff run signoff/sampler.toml` on the tree of commit "
            f"{commit}.")
    if missing:
        note += " Not in that run: " + ", ".join(missing) + "."
    block = "\n".join([START, "", note, "", body, "", END])

    datasheet = pathlib.Path(__file__).resolve().parent.parent / "doc" / "datasheet.rst"
    if not replace_between(datasheet, START, END, block):
        return 1

    note = (f"Written by tools/datasheet_table.py from the input_current bench of `signoff run "
            f"signoff/sampler.toml` on the tree of commit {commit}.")
    block = "\n\n".join([INPUT_START, note] + input_tables(source) + [INPUT_END])
    if not replace_between(datasheet, INPUT_START, INPUT_END, block):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
