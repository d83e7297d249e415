"""Generated parts of the documents: the part between two markers, and reStructuredText tables."""

import sys


def replace_between(path, start, end, block):
    """Write block (which carries both markers) over the marked part of the file; False if a marker is missing."""
    text = path.read_text()
    if start not in text or end not in text:
        print(f"{path.name} has no markers {start} ... {end}", file=sys.stderr)
        return False
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + block + tail)
    return True


def list_table(rows):
    """A reStructuredText list-table of rows of cells, the first row its header."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)
