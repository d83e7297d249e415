"""Replace the generated part of a document, between its start and end markers."""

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
