import sys
from pathlib import Path


def replace_between(path, begin, end, text, tool):
    """Replace what lies between the marker lines begin and end of a generated part of a
    document; exits with the tool's name when a marker is missing."""
    path = Path(path)
    body = path.read_text()
    if begin not in body or end not in body:
        sys.exit(f"{tool}: {path} has no markers '{begin}' and '{end}'")
    head, rest = body.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + text + end + tail)
