"""Figures of the sequencer's flow run, read from the reports that ORFS wrote."""

import json
import sys
from pathlib import Path

PLATFORM_DESIGN = Path("sky130hd/seq/base")


def metric(metrics, key):
    if key not in metrics:
        raise KeyError(f"the flow reported no {key}")
    return float(metrics[key])


def read(work):
    logs = work / "logs" / PLATFORM_DESIGN
    reports = work / "reports" / PLATFORM_DESIGN
    route = json.loads((logs / "5_2_route.json").read_text())
    final = json.loads((logs / "6_report.json").read_text())
    drc_count = (reports / "6_drc_count.rpt").read_text().split()
    if len(drc_count) != 1:
        raise ValueError("6_drc_count.rpt holds no single count")
    parts = {
        "route_drc": int(metric(route, "detailedroute__route__drc_errors")),
        "antenna_nets": int(metric(route, "detailedroute__antenna__violating__nets")),
        "klayout_drc": int(drc_count[0]),
    }
    # setup and hold over both corners of the final timing, with the SDC's derates
    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")
    return parts, setup, hold


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else "build/flow")
    try:
        parts, setup, hold = read(work)
    except (OSError, KeyError, ValueError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, count in parts.items():
        print(f"{name} {count}")
    print(f"violations = {sum(parts.values())}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
