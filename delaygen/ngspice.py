"""Run ngspice decks and read the figures they print as 'name = value'."""
import math
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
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
            raise SimulationError(f"no value printed for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise SimulationError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {found[name]!r} is not finite")
        figures[name] = value
    return figures


def run(deck_path, log_path, timeout=1200, cwd=None):
    """Run one deck in batch mode; fail on a non-zero exit or an ngspice error line."""
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout, cwd=cwd)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise SimulationError(f"{line.strip()} (see {log_path})")
    return text
