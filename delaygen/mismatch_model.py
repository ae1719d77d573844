"""Trimmed delay over many mismatch draws, from block mismatch samples and the model at one corner.

Each block sample gives the trip point and the mirror's base and bit currents. A normal
distribution fitted to them is drawn from, each draw moves the model's delay table, and the
production trim is run on it.
"""
import numpy

from delaygen import figures, trim

CODES = range(32)
BITS = range(5)
WINDOW_NS = (4.85, 5.15)


class MismatchError(Exception):
    pass


def read_nominal(text):
    """The model's delay, current and charge at each code, the trip point and the capacitance there."""
    names = ["vtrip_v", "c_trip_ff"] + [f"{kind}_code{code:02d}_{unit}" for code in CODES
                                         for kind, unit in (("delay", "ns"), ("current", "ua"), ("charge", "fc"))]
    try:
        values = figures.read_figures(text, names)
    except figures.FigureError as error:
        raise MismatchError(f"model log: {error}") from None
    return dict(
        vtrip=values["vtrip_v"], c_trip=values["c_trip_ff"] * 1e-15,
        delay=[values[f"delay_code{code:02d}_ns"] * 1e-9 for code in CODES],
        current=[values[f"current_code{code:02d}_ua"] * 1e-6 for code in CODES],
        charge=[values[f"charge_code{code:02d}_fc"] * 1e-15 for code in CODES])


def read_sample(text):
    """Trip point, base current and the current that each trim bit adds, of one block sample."""
    names = ["vtrip_v", "current_0"] + [f"current_bit{bit}" for bit in BITS]
    try:
        values = figures.read_figures(text, names)
    except figures.FigureError as error:
        raise MismatchError(f"block sample: {error}") from None
    base = values["current_0"]
    return [values["vtrip_v"], base] + [values[f"current_bit{bit}"] - base for bit in BITS]


def current_at_code(base, bits, code):
    return base + sum(step for bit, step in enumerate(bits) if code >> bit & 1)


def moved_delays(nominal, mean, draw):
    """The model's delays with one draw's currents and trip point in place of the mean sample's.

    The ramp's charge is the nominal one at each code, plus what the node's capacitance at the
    trip point takes over a lower trip point.
    """
    delays = []
    for code in CODES:
        shift = current_at_code(draw[1], draw[2:], code) - current_at_code(mean[1], mean[2:], code)
        current = nominal["current"][code] + shift
        if not current > 0:
            raise MismatchError(f"a draw leaves code {code} without current")
        charge = nominal["charge"][code] + nominal["c_trip"] * (mean[0] - draw[0])
        fixed = nominal["delay"][code] - nominal["charge"][code] / nominal["current"][code]
        delays.append(fixed + charge / current)
    return delays


def trimmed(delays_s):
    """Code that the production trim picks from codes 8 and 24, and the delay there, in ns."""
    delays_ns = [delay * 1e9 for delay in delays_s]
    code, _, _ = trim.trim(lambda probe: delays_ns[probe])
    return code, delays_ns[code]


def summary(nominal, samples, draws, seed=1):
    table = numpy.array(samples)
    if table.shape[0] < table.shape[1] + 1:
        raise MismatchError(f"{table.shape[0]} block samples are too few for {table.shape[1]} figures")
    mean = table.mean(axis=0)
    cov = numpy.cov(table, rowvar=False)
    generator = numpy.random.default_rng(seed)
    codes, delays, untrimmed = [], [], []
    for draw in generator.multivariate_normal(mean, cov, size=draws):
        moved = moved_delays(nominal, mean, draw)
        code, delay = trimmed(moved)
        codes.append(code)
        delays.append(delay)
        untrimmed.append(moved[16] * 1e9)
    delays = numpy.array(delays)
    outside = int(numpy.sum((delays < WINDOW_NS[0]) | (delays > WINDOW_NS[1])))
    mid = current_at_code(mean[1], mean[2:], 16)
    return dict(
        samples=len(samples), draws=draws, vtrip_sigma_mv=float(table[:, 0].std(ddof=1) * 1e3),
        current_sigma_pct=float(numpy.std([current_at_code(row[1], row[2:], 16) for row in table], ddof=1)
                                / mid * 100),
        untrimmed_sigma_ps=float(numpy.std(untrimmed, ddof=1) * 1e3), trimmed_mean_ns=float(delays.mean()),
        trimmed_sigma_ps=float(delays.std(ddof=1) * 1e3), trimmed_min_ns=float(delays.min()),
        trimmed_max_ns=float(delays.max()), code_min=min(codes), code_max=max(codes), outside=outside)
