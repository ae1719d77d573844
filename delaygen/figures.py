"""Figures printed as 'name = value' lines, as the block benches and the tester's logs give them."""
import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read_figures(text, names):
    """Return the last value printed under each name; fail on a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise FigureError(f"no value printed for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise FigureError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} = {found[name]!r} is not finite")
        figures[name] = value
    return figures
