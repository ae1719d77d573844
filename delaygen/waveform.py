"""Figures of the pulse-train and code-sweep benches, from what ngspice wrote."""
import math
import os
import re
import sys

import numpy


class WaveformError(Exception):
    pass


def read_table(path, columns):
    """Read a wrdata table (single scale, vector names on the first line) into named arrays."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} among {names}")
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path}: too few rows, or rows of the wrong width")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if not numpy.all(numpy.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    return {name: table[:, names.index(name)] for name in columns}


def crossings(time, values, level, rising=True):
    """Interpolated times where values cross level in the given direction."""
    above = values > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def average(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start} to {stop} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = numpy.concatenate([[start], time[inside], [stop]])
    v = numpy.concatenate([[numpy.interp(start, time, values)], values[inside], [numpy.interp(stop, time, values)]])
    return float(numpy.sum((v[1:] + v[:-1]) * numpy.diff(t)) / 2 / (stop - start))


def pulse_train_figures(time, trig, out, supply_current, vdd, periodic):
    """Figures of a train of `periodic` whole trigger periods followed by one held trigger.

    supply_current is the current of the VDD source as ngspice gives it (negative
    while the source delivers), so the supply current is its negated average.
    """
    half = vdd / 2
    starts = crossings(time, trig, half)
    if len(starts) != periodic + 1:
        raise WaveformError(f"found {len(starts)} trigger edges, expected {periodic + 1}")
    edges = crossings(time, out, half)
    bounds = list(starts[1:]) + [time[-1]]
    delays, errors = [], 0
    for start, stop in zip(starts, bounds):
        inside = edges[(edges > start) & (edges <= stop)]
        if len(inside) != 1:
            errors += 1
        if len(delays) < periodic and len(inside):
            delays.append(inside[0] - start)
    if len(delays) < periodic:
        raise WaveformError(f"only {len(delays)} of {periodic} triggers gave an output edge")
    low = numpy.interp(starts[-1], time, out)
    high = out[-1]
    return {
        "idd_ua": -average(time, supply_current, starts[0], starts[-1]) * 1e6,
        "delay_ns": float(numpy.mean(delays)) * 1e9,
        "delay_spread_ps": (max(delays) - min(delays)) * 1e12,
        "pulse_errors": errors,
        "swing_pct": (high - low) / vdd * 100,
    }


SWEEP_LINE = re.compile(r"^code_delay\s+(\S+)\s+(\S+)\s*$")
MARGIN_LINE = re.compile(r"^margin_mv_code(\S+)\s*=\s*(\S+)\s*$")
HALT_LINE = re.compile(r"^halt_mv_code(\S+)\s*=\s*(\S+)\s*$")


def values_by_code(text, pattern, codes):
    """Values of the lines that match pattern (code, value), each of codes exactly once."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            code, value = int(float(match.group(1))), float(match.group(2))
        except ValueError:
            raise WaveformError(f"garbled line: {line.strip()!r}") from None
        if code in found or code not in codes or not math.isfinite(value):
            raise WaveformError(f"bad or repeated line: {line.strip()!r}")
        found[code] = value
    if sorted(found) != sorted(codes):
        raise WaveformError(f"lines for codes {sorted(found)}, expected {list(codes)}")
    return found


def read_sweep(text, codes=32):
    """Delays by code from lines 'code_delay CODE DELAY_NS'; every code exactly once."""
    delays = values_by_code(text, SWEEP_LINE, range(codes))
    if min(delays.values()) <= 0:
        raise WaveformError("a sweep delay is not positive")
    return [delays[code] for code in range(codes)]


def step_figures(delays):
    """Monotonicity and step size of delay against code (delay falls as the code rises)."""
    steps = [delays[code] - delays[code + 1] for code in range(len(delays) - 1)]
    mean_step = (delays[0] - delays[-1]) / (len(delays) - 1)
    if mean_step <= 0:
        raise WaveformError("delay does not fall over the code range")
    return {
        "min_step_ps": min(steps) * 1e3,
        "step_ratio": max(steps) / mean_step,
        "max_step_pct": max(step / delays[code + 1] for code, step in enumerate(steps)) * 100,
        "range_ns": delays[0] - delays[-1],
    }


def inversion_figures(text, codes=(0, 31)):
    """Worst capacitor margin (lowest) and halt depth (highest) over the codes a deck printed."""
    return {"margin_mv": min(values_by_code(text, MARGIN_LINE, codes).values()),
            "halt_mv": max(values_by_code(text, HALT_LINE, codes).values())}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv == ["pulse_train"]:
            table = read_table(os.path.join(folder, "pulse_train.dat"),
                               ["time", "v(trig)", "v(out)", "v(vdd)", "i(vdd)"])
            print_figures(pulse_train_figures(table["time"], table["v(trig)"], table["v(out)"], table["i(vdd)"],
                                              float(table["v(vdd)"][0]), periodic=8))
        elif argv == ["code_sweep"]:
            with open(os.path.join(folder, "run.log")) as handle:
                print_figures(step_figures(read_sweep(handle.read())))
        elif argv == ["inversion"]:
            with open(os.path.join(folder, "run.log")) as handle:
                print_figures(inversion_figures(handle.read()))
        else:
            print("usage: python3 -m delaygen.waveform pulse_train|code_sweep|inversion", file=sys.stderr)
            return 2
    except (WaveformError, OSError) as error:
        print(f"waveform: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
