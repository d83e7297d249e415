"""Copy the table of results of the last full sign-off run into README.md, between its markers."""

import datetime
import json
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from markers import replace_between  # noqa: E402

START = "<!-- results:start -->"
END = "<!-- results:end -->"


def run_summary(source, name):
    """Table, verdict and time of the last `signoff run` of one configuration in the tree at source."""
    run = source / "build" / "signoff" / name
    table = (run / "spec" / "table.md").read_text().strip()
    report = json.loads((run / "report.json").read_text())
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    return table, report.get("verdict", "unknown"), stamp


def main(argv):
    root = pathlib.Path(__file__).resolve().parent.parent
    # the project root of the run, which may be another clone
    source = pathlib.Path(argv[1]).resolve() if len(argv) > 1 else root
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=source, capture_output=True,
                            text=True, check=True).stdout.strip()
    table, verdict, stamp = run_summary(source, "sampler")
    crossings, crossings_verdict, crossings_stamp = run_summary(source, "crossings")
    block = "\n".join([
        START,
        f"Written by tools/readme_table.py from `signoff run signoff/sampler.toml` of "
        f"{stamp:%Y-%m-%d %H:%M} UTC on the tree of commit {commit}, verdict {verdict}. "
        "The SNDR rows come from the real-number model with its parameters from block runs, the model's "
        "agreement from the model against the transistors, the sequencer rows from Icarus and the flow rows "
        "from the stock sky130hd flow. Every other figure is from transistor-level netlists: the switch core "
        "(bsw_core) drawn and extracted with capacitance only, every other block schematic with estimated "
        "wire loads, and the sequencer as kit cells in the function, start-up and sequence stress decks.",
        "",
        table,
        "",
        f"The crossings of the specification's ranges, from `signoff run signoff/crossings.toml` of "
        f"{crossings_stamp:%Y-%m-%d %H:%M} UTC on the same tree, verdict {crossings_verdict}: ss at -40 C and "
        "1.98 V with resistors and capacitors high (ss_cold_high), ff at 105 C and 1.62 V with them low "
        "(ff_hot_low), ss at -40 C and 1.62 V with them low (ss_cold_rc_low), and ff at 105 C and 1.98 V with "
        "them high (ff_hot_rc_high), on the same netlists.",
        "",
        crossings,
        END,
    ])
    readme = root / "README.md"
    if not replace_between(readme, START, END, block):
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
