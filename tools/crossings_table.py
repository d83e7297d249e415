"""Write the crossings table of doc/crossings.rst from the crossings sign-off run of a tree, between its markers.

Usage: python3 tools/crossings_table.py ROOT, where ROOT is the project root of the run (a clone that ran
make check).
"""

import datetime
import json
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from markers import list_table, replace_between  # noqa: E402

START = ".. crossings:start"
END = ".. crossings:end"


def markdown_rows(text):
    """Cells of each row of a Markdown table, header first, without the rule under the header."""
    rows = []
    for line in text.strip().splitlines():
        if not line.startswith("|") or not line.endswith("|"):
            raise ValueError(f"not a table line: {line}")
        # a cell may hold an escaped pipe, which RST reads alike
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]
        if all(set(cell) <= set("-: ") for cell in cells):
            continue
        rows.append(cells)
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError("a table needs a header and rows of equal length")
    return rows


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source = pathlib.Path(argv[1]).resolve()
    run = source / "build" / "signoff" / "crossings"
    try:
        rows = markdown_rows((run / "spec" / "table.md").read_text())
        report = json.loads((run / "report.json").read_text())
    except (OSError, ValueError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    stamp = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=source, capture_output=True,
                            text=True, check=True).stdout.strip()
    block = "\n".join([
        START,
        "",
        f"Written by tools/crossings_table.py from `signoff run signoff/crossings.toml` of {stamp:%Y-%m-%d %H:%M} "
        f"UTC on the tree of commit {commit}, verdict {report.get('verdict', 'unknown')}.",
        "",
        list_table(rows),
        "",
        END,
    ])
    document = pathlib.Path(__file__).resolve().parent.parent / "doc" / "crossings.rst"
    return 0 if replace_between(document, START, END, block) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
