"""Delay model of the generator, from block figures at one corner.

    t_d(code) = t_start + (Q_ramp + Q_iout) / I(code) + t_lag(slope) + t_latch + t_shaper

Charges come from small-signal capacitance tables, (volts, farads) pairs sorted by voltage.
"""
import math

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


def checked_table(table):
    if len(table) < 2:
        raise ModelError(f"a capacitance table needs two points or more, got {len(table)}")
    points = sorted(table)
    for (v_1, c_1), (v_2, _) in zip(points, points[1:]):
        if v_2 <= v_1:
            raise ModelError(f"repeated voltage {v_1} in a capacitance table")
    for volts, farads in points:
        if not (math.isfinite(volts) and math.isfinite(farads)) or farads <= 0:
            raise ModelError(f"capacitance {farads!r} at {volts} V is not a positive finite value")
    return points


def interpolate(points, x):
    """Straight-line interpolation in a sorted (x, y) list; x must lie within it."""
    if not points[0][0] - 1e-9 <= x <= points[-1][0] + 1e-9:
        raise ModelError(f"{x:.4g} lies outside {points[0][0]:.4g} to {points[-1][0]:.4g}")
    for (x_1, y_1), (x_2, y_2) in zip(points, points[1:]):
        if x <= x_2:
            return y_1 + (y_2 - y_1) * (x - x_1) / (x_2 - x_1)
    return points[-1][1]


def charge(table, low, high):
    """Charge that a node of capacitance C(V) gives up falling from high to low: the integral of C dV."""
    points = checked_table(table)
    sign = 1.0
    if low > high:
        low, high, sign = high, low, -1.0
    inner = [(v, c) for v, c in points if low < v < high]
    edges = [(low, interpolate(points, low))] + inner + [(high, interpolate(points, high))]
    return sign * sum((v_2 - v_1) * (c_1 + c_2) / 2 for (v_1, c_1), (v_2, c_2) in zip(edges, edges[1:]))


def ramp_charge(ramp_table, vdd, vtrip):
    """Q_ramp: charge taken from RAMP alone between VDD and the trip point."""
    return charge(ramp_table, vtrip, vdd)


def iout_charge(node_table, ramp_table, iout_table, vdd, vtrip, vdump, vstart):
    """Q_iout: what IOUT and the on steering switch add to the ramp's charge.

    Once the switch leaves saturation IOUT follows RAMP, which the discharging node's capacitance
    holds above RAMP's own. IOUT also moves from its dump level to its level at the start.
    """
    following = charge(node_table, vtrip, vdd) - charge(ramp_table, vtrip, vdd)
    return following + charge(iout_table, vstart, vdump)


def ramp_time(q_ramp, q_iout, current):
    if not current > 0:
        raise ModelError(f"discharge current {current!r} is not positive")
    return (q_ramp + q_iout) / current


def fit_inverse_sqrt(points):
    """Least-squares a and b of y = a + b / sqrt(x) through (x, y) points, x > 0."""
    if len(points) < 2:
        raise ModelError("the lag fit needs two slopes or more")
    columns = [1.0 / math.sqrt(x) for x, _ in points]
    values = [y for _, y in points]
    count = len(points)
    mean_u = sum(columns) / count
    mean_y = sum(values) / count
    spread = sum((u - mean_u) ** 2 for u in columns)
    if spread == 0:
        raise ModelError("the lag fit needs two different slopes")
    b = sum((u - mean_u) * (y - mean_y) for u, y in zip(columns, values)) / spread
    return mean_y - b * mean_u, b


def inverse_sqrt(fit, x):
    a, b = fit
    return a + b / math.sqrt(x)


def quadratic_through(points, x):
    """Lagrange interpolation through three (x, y) points."""
    if len(points) != 3:
        raise ModelError(f"three points are needed, got {len(points)}")
    total = 0.0
    for i, (x_i, y_i) in enumerate(points):
        term = y_i
        for j, (x_j, _) in enumerate(points):
            if j != i:
                term *= (x - x_j) / (x_i - x_j)
        total += term
    return total


def table_at_code(tables, code):
    """Capacitance table at a code, by straight lines between the tables taken at a few codes."""
    codes = sorted(tables)
    if not codes[0] <= code <= codes[-1]:
        raise ModelError(f"code {code} lies outside the tables' codes {codes}")
    grids = {tuple(v for v, _ in checked_table(tables[c])) for c in codes}
    if len(grids) != 1:
        raise ModelError("the capacitance tables of different codes must share their voltages")
    voltages = grids.pop()
    columns = {c: [f for _, f in checked_table(tables[c])] for c in codes}
    return [(v, interpolate([(c, columns[c][k]) for c in codes], code)) for k, v in enumerate(voltages)]


def delay(t_start, q_ramp, q_iout, current, t_lag, t_latch, t_shaper):
    return t_start + ramp_time(q_ramp, q_iout, current) + t_lag + t_latch + t_shaper


def start_time(node_table, iout_table, vdd, vdump, mark_v, iout_mark_v, current, trig_s, mark_s):
    """t_start from the start bench: when RAMP passes mark_v, the discharge has run for (charge so far) / I."""
    taken = charge(node_table, mark_v, vdd) + charge(iout_table, iout_mark_v, vdump)
    return mark_s - taken / current - trig_s


def lag_times(ramp_table, cx, vdd, vtrip, current, t0, trip_s, latched_s, out_s):
    """t_lag, t_latch and t_shaper from the lag bench, where a current discharges RAMP and CX from VDD."""
    ideal_s = t0 + (charge(ramp_table, vtrip, vdd) + cx * (vdd - vtrip)) / current
    return trip_s - ideal_s, latched_s - trip_s, out_s - latched_s


def integrated_charge_noise(spectrum, ramp_s):
    """Charge variance that a current noise S_i(f) (A^2/Hz, one-sided) leaves after integrating for ramp_s.

    The integration window is |sin(pi f T) / (pi f)|^2, summed on a fine log grid of the spectrum.
    """
    if len(spectrum) < 2:
        raise ModelError("a noise spectrum needs two points or more")
    points = sorted(spectrum)
    for frequency, density in points:
        if not frequency > 0 or not density >= 0 or not math.isfinite(density):
            raise ModelError(f"noise density {density!r} at {frequency!r} Hz is not valid")
    logs = [(math.log(f), d) for f, d in points]
    steps = 4000
    low, high = logs[0][0], logs[-1][0]
    total = 0.0
    previous = None
    for k in range(steps + 1):
        log_f = low + (high - low) * k / steps
        frequency = math.exp(log_f)
        window = (math.sin(math.pi * frequency * ramp_s) / (math.pi * frequency)) ** 2
        value = interpolate(logs, log_f) * window * frequency
        if previous is not None:
            total += (previous + value) / 2 * (high - low) / steps
        previous = value
    return total


def jitter(charge_variance, current, temp_c, c_precharge, slope):
    """RMS delay jitter: the mirror's charge noise over the current, and the precharge's kT/C over the slope."""
    kelvin = temp_c + 273.15
    return math.sqrt(charge_variance / current ** 2 + BOLTZMANN * kelvin / c_precharge / slope ** 2)
