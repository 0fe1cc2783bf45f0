"""The 'name = number' lines that benches and ngspice print."""

import re

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def figures(text):
    """(name, number as printed) of every figure line, in order."""
    return [(match.group(1), match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match]
