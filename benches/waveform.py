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
    """Figures of a train of `periodic` whole trigger periods, one held trigger and a rest.

    supply_current is the current of the VDD source as ngspice gives it (negative
    while the source delivers), so the supply current is its negated average.
    """
    half = vdd / 2
    starts = crossings(time, trig, half)
    if len(starts) != periodic + 1:
        raise WaveformError(f"found {len(starts)} trigger edges, expected {periodic + 1}")
    held_fall = held_trigger_fall(time, trig, half, starts[-1])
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
    high = numpy.interp(held_fall, time, out)
    return {
        "idd_ua": -average(time, supply_current, starts[0], starts[-1]) * 1e6,
        "delay_ns": float(numpy.mean(delays)) * 1e9,
        "delay_spread_ps": (max(delays) - min(delays)) * 1e12,
        "pulse_errors": errors,
        "swing_pct": (high - low) / vdd * 100,
    }


def train_figures(time, trig, out, supply_current, vdd, periodic):
    """Supply current and delays over the first `periodic` whole trigger periods of a record.

    Every one of those triggers must give exactly one output edge.
    """
    half = vdd / 2
    starts = crossings(time, trig, half)
    if len(starts) < periodic + 1:
        raise WaveformError(f"found {len(starts)} trigger edges, expected at least {periodic + 1}")
    starts = starts[:periodic + 1]
    edges = crossings(time, out, half)
    delays = []
    for start, stop in zip(starts[:-1], starts[1:]):
        inside = edges[(edges > start) & (edges <= stop)]
        if len(inside) != 1:
            raise WaveformError(f"the trigger at {start * 1e9:.3f} ns gave {len(inside)} output edges")
        delays.append(inside[0] - start)
    return {
        "idd_ua": -average(time, supply_current, starts[0], starts[-1]) * 1e6,
        "delay_ns": float(numpy.mean(delays)) * 1e9,
        "delay_spread_ps": (max(delays) - min(delays)) * 1e12,
    }


def held_trigger_fall(time, trig, half, held_start):
    """Time at which the last, held trigger falls; the record must go on after it."""
    falls = crossings(time, trig, half, rising=False)
    falls = falls[falls > held_start]
    if len(falls) != 1:
        raise WaveformError(f"the held trigger falls {len(falls)} times, expected once")
    return float(falls[0])


def hold_figures(time, trig, out, supply_current, ramp, trip, vdd, settle=50e-9):
    """Supply current and ramp state while the last trigger is held after its trip, and at rest after it.

    The held window runs from `settle` after the held trigger's output edge to its
    fall, the rest window from `settle` after that fall to the end of the record.
    """
    half = vdd / 2
    held_start = crossings(time, trig, half)[-1]
    held_fall = held_trigger_fall(time, trig, half, held_start)
    edges = crossings(time, out, half)
    edges = edges[(edges > held_start) & (edges < held_fall)]
    if len(edges) == 0:
        raise WaveformError("the held trigger gave no output edge")
    held = (edges[0] + settle, held_fall)
    rest = (held_fall + settle, time[-1])
    if held[1] - held[0] < settle or rest[1] - rest[0] < settle:
        raise WaveformError("the held or the rest window is shorter than the settle time")
    inside = (time >= held[0]) & (time <= held[1])
    held_ua = -average(time, supply_current, *held) * 1e6
    rest_ua = -average(time, supply_current, *rest) * 1e6
    return {
        "held_idd_ua": held_ua,
        "rest_idd_ua": rest_ua,
        "hold_excess_ua": held_ua - rest_ua,
        "held_ramp_min_v": float(numpy.min(ramp[inside])),
        "held_trip_max_v": float(numpy.max(trip[inside])),
    }


def trigger_delays(time, trig, out, vdd):
    """(rise, low time before, delay) of every trigger; the first follows the operating point.

    A trigger whose output gives no rising edge before the next trigger has no delay.
    """
    half = vdd / 2
    rises = crossings(time, trig, half)
    falls = crossings(time, trig, half, rising=False)
    edges = crossings(time, out, half)
    if len(rises) == 0:
        raise WaveformError("no trigger edge")
    result = []
    for index, rise in enumerate(rises):
        before = falls[falls < rise]
        low = rise - before[-1] if len(before) else math.inf
        stop = rises[index + 1] if index + 1 < len(rises) else time[-1]
        inside = edges[(edges > rise) & (edges <= stop)]
        result.append((rise, low, inside[0] - rise if len(inside) else None))
    return result


def recovery_low_time(triggers, rested_low, tolerance):
    """Shortest low time from which every longer one keeps the delay within tolerance of a rested trigger's.

    triggers holds (low time, delay) pairs; those with a low time of at least rested_low
    set the rested delay and pass by definition.
    """
    rested = [delay for low, delay in triggers if low >= rested_low and delay is not None]
    if not rested:
        raise WaveformError("no rested trigger gave an output edge")
    reference = float(numpy.mean(rested))
    tested = sorted(((low, delay) for low, delay in triggers if low < rested_low), reverse=True)
    shortest = min(low for low, delay in triggers if low >= rested_low)
    for low, delay in tested:
        if delay is None or abs(delay - reference) > tolerance:
            break
        shortest = low
    return shortest, reference


def recovery_figures(records, vdd, rested_low=20e-9):
    """Shortest TRIG low time over the codes, with a quarter of the mean code step as tolerance.

    records maps the codes 0 and 31 to their (time, trig, out) arrays.
    """
    if sorted(records) != [0, 31]:
        raise WaveformError(f"recovery records for codes {sorted(records)}, expected [0, 31]")
    triggers = {code: [(low, delay) for _, low, delay in trigger_delays(*records[code], vdd)] for code in records}
    rested = {code: recovery_low_time(triggers[code], rested_low, math.inf)[1] for code in records}
    step = (rested[0] - rested[31]) / 31
    if step <= 0:
        raise WaveformError("the rested delay does not fall from code 0 to code 31")
    figures = {"quarter_step_ps": step / 4 * 1e12}
    for code in records:
        shortest, _ = recovery_low_time(triggers[code], rested_low, step / 4)
        figures[f"low_min_ns_code{code}"] = shortest * 1e9
        for low, delay in triggers[code]:
            if low < rested_low:
                name = f"error_ps_code{code}_low{low * 1e9:.1f}".replace(".", "p")
                figures[name] = (delay - rested[code]) * 1e12 if delay is not None else math.nan
    figures["low_min_ns"] = max(figures["low_min_ns_code0"], figures["low_min_ns_code31"])
    return figures


def settle_time(time, trig, out, vdd, event_at, reference, tolerance):
    """Time from event_at to the first trigger from which every later delay lies within tolerance of reference."""
    triggers = [(rise, delay) for rise, _, delay in trigger_delays(time, trig, out, vdd) if rise > event_at]
    if len(triggers) < 2:
        raise WaveformError("fewer than two triggers follow the event")
    settled = None
    for rise, delay in triggers:
        if delay is None or abs(delay - reference) > tolerance:
            settled = None
        elif settled is None:
            settled = rise
    if settled is None:
        raise WaveformError("the delay has not settled by the end of the record")
    return settled - event_at


def steady_delay(time, trig, out, vdd):
    delays = [delay for _, _, delay in trigger_delays(time, trig, out, vdd)]
    if None in delays:
        raise WaveformError("a trigger of a steady run gave no output edge")
    return float(numpy.mean(delays))


def settle_figures(steady, wake, writes, vdd):
    """Wake-up and TRIM settle times, each to a quarter of the code step near its new code.

    steady maps the codes 16 and 24 to (time, trig, out) runs started in that state.
    wake is (time, trig, out, en) with EN rising to code 16. writes maps (15, 16) and
    (8, 24) to (time, trig, out, trim4), the write seen on TRIM4's source.
    """
    if sorted(steady) != [16, 24] or sorted(writes) != [(8, 24), (15, 16)]:
        raise WaveformError("settle records must hold steady runs at 16 and 24 and the writes 15 to 16 and 8 to 24")
    reference = {code: steady_delay(*steady[code], vdd) for code in steady}
    half = vdd / 2
    figures = {}
    for (old, new), (time, trig, out, trim4) in sorted(writes.items()):
        event = crossings(time, trim4, half, rising=trim4[-1] > trim4[0])
        if len(event) != 1:
            raise WaveformError(f"write {old} to {new}: {len(event)} TRIM4 edges, expected one")
        before = [delay for rise, _, delay in trigger_delays(time, trig, out, vdd) if rise < event[0] and delay is not None]
        if not before:
            raise WaveformError(f"write {old} to {new}: no delay before the write")
        step = abs(before[-1] - reference[new]) / abs(new - old)
        figures[f"step_ps_{old}_{new}"] = step * 1e12
        figures[f"settle_ns_{old}_{new}"] = settle_time(time, trig, out, vdd, event[0], reference[new], step / 4) * 1e9
    time, trig, out, enable = wake
    event = crossings(time, enable, half)
    if len(event) != 1:
        raise WaveformError(f"wake: {len(event)} EN edges, expected one")
    figures["wake_ns"] = settle_time(time, trig, out, vdd, event[0], reference[16], figures["step_ps_15_16"] * 1e-12 / 4) * 1e9
    figures["settle_ns"] = max(figures["settle_ns_15_16"], figures["settle_ns_8_24"])
    return figures


def pin_code(time, pins, at, vdd):
    """The code on the TRIM pins (MSB first) at time `at`; every pin must sit within 10 % of a rail."""
    code = 0
    for pin in pins:
        level = float(numpy.interp(at, time, pin)) / vdd
        if 0.1 < level < 0.9:
            raise WaveformError(f"a TRIM pin sits at {level:.0%} of VDD at {at * 1e9:.3f} ns")
        code = 2 * code + (level >= 0.9)
    return code


def loop_figures(time, trig, out, start, done, pins, vdd, after=3):
    """Code, delay and trigger count of a trim search closed on the macro.

    triggers counts the TRIG rises from start's rise up to done's, and the delay is that of
    the `after`-th trigger after done. The TRIM pins (MSB first) must hold one code at every
    trigger after done up to that one.
    """
    half = vdd / 2
    begun = crossings(time, start, half)
    ended = crossings(time, done, half)
    if len(begun) != 1 or len(ended) != 1:
        raise WaveformError(f"start rose {len(begun)} and done {len(ended)} times, expected once each")
    if ended[0] <= begun[0]:
        raise WaveformError("done rose before start")
    triggers = trigger_delays(time, trig, out, vdd)
    counted = sum(1 for rise, _, _ in triggers if begun[0] < rise < ended[0])
    later = [(rise, delay) for rise, _, delay in triggers if rise > ended[0]][:after]
    if len(later) < after:
        raise WaveformError(f"{len(later)} triggers after done, expected {after}")
    if later[-1][1] is None:
        raise WaveformError("the measured trigger after done gave no output edge")
    codes = {pin_code(time, pins, rise, vdd) for rise, _ in later}
    if len(codes) != 1:
        raise WaveformError(f"the TRIM pins changed after done: codes {sorted(codes)}")
    return {"code": codes.pop(), "delay_ns": later[-1][1] * 1e9, "triggers": counted}


# a trigger 5 ns after EN rises takes up to 11.1 ns at sf, since the mirror is still waking (4.8 to 5.3 ns awake)
START_WINDOW = 20e-9


def output_pulses(time, out, vdd):
    """(rise, peak) of every excursion of OUT above 10 % of VDD, one still high at either end of the record included."""
    level = 0.1 * vdd
    rises = list(crossings(time, out, level))
    falls = list(crossings(time, out, level, rising=False))
    if out[0] > level:
        rises.insert(0, time[0])
    if out[-1] > level:
        falls.append(time[-1])
    pulses = []
    for rise, fall in zip(rises, falls):
        inside = (time >= rise) & (time <= fall)
        pulses.append((rise, float(numpy.max(out[inside]))))
    return pulses


def en_edges_figures(time, trig, enable, out, vdd, window=START_WINDOW):
    """Output pulses that no enabled TRIG rising edge started, enabled edges that started none, and the first delay.

    An edge starts a pulse if EN is high at the edge, the edge is the last one before the
    pulse rises, and it lies at most `window` before that rise; each edge starts one pulse
    at most. A runt never reaches VDD/2, so it counts as a spurious pulse where nothing
    started it and as a missed one where an edge did. Only an edge with EN high from the
    TRIG fall before it to the fall after it must start a pulse.
    """
    half = vdd / 2
    rises = crossings(time, trig, half)
    falls = crossings(time, trig, half, rising=False)
    if len(rises) == 0:
        raise WaveformError("no trigger edge")
    enabled = numpy.interp(rises, time, enable) > half

    # pulses and the edges that started them
    started, spurious, runts = {}, 0, 0
    for rise, peak in output_pulses(time, out, vdd):
        runts += peak < half
        before = numpy.nonzero(rises < rise)[0]
        index = int(before[-1]) if len(before) else None
        if index is not None and enabled[index] and rise - rises[index] <= window and index not in started:
            started[index] = peak
        else:
            spurious += 1

    # edges that must start a pulse
    missed, checked = 0, 0
    for index, rise in enumerate(rises):
        before, after = falls[falls < rise], falls[falls > rise]
        start = before[-1] if len(before) else time[0]
        stop = after[0] if len(after) else time[-1]
        span = (time >= start) & (time <= stop)
        if numpy.all(enable[span] > half):
            checked += 1
            missed += started.get(index, 0) < half
    if checked == 0:
        raise WaveformError("no trigger with EN high around it")

    # the first trigger after EN rises with TRIG low
    woken = [at for at in crossings(time, enable, half) if numpy.interp(at, time, trig) < half]
    later = numpy.nonzero(rises > woken[0])[0] if woken else []
    if len(later) == 0:
        raise WaveformError("no trigger follows a rise of EN with TRIG low")
    index = int(later[0])
    stop = rises[index + 1] if index + 1 < len(rises) else time[-1]
    edges = crossings(time, out, half)
    edges = edges[(edges > rises[index]) & (edges <= stop)]
    if len(edges) == 0:
        raise WaveformError(f"the first trigger after EN rose, at {rises[index] * 1e9:.3f} ns, gave no output edge")
    return {"spurious_pulses": spurious, "missed_pulses": missed, "runt_pulses": runts,
            "first_delay_ns": (edges[0] - rises[index]) * 1e9}


def en_low_currents(time, trig, enable, supply_current, vdd, settle_periods=2):
    """Supply current with EN low, TRIG static and toggling, before EN first rises.

    The static window is the second half of the time before the first TRIG edge, less
    1 ns. The toggling window runs over whole periods of the train of TRIG edges before EN
    rises, from the edge after `settle_periods` periods to the last edge of the train.
    """
    half = vdd / 2
    rises = crossings(time, trig, half)
    woken = crossings(time, enable, half)
    train = rises[rises < woken[0]] if len(woken) else rises
    if len(train) < settle_periods + 2:
        raise WaveformError(f"{len(train)} trigger edges before EN rises, expected at least {settle_periods + 2}")
    periods = numpy.diff(train)
    if periods.max() - periods.min() > 0.01 * periods.mean():
        raise WaveformError("the triggers before EN rises are not periodic")
    windows = {"idd_en_low_static_ua": (train[0] / 2, train[0] - 1e-9),
               "idd_en_low_toggle_ua": (train[settle_periods], train[-1])}
    figures = {}
    for name, (start, stop) in windows.items():
        if numpy.any(enable[(time >= start) & (time <= stop)] > half):
            raise WaveformError(f"EN is high inside the window of {name}")
        figures[name] = -average(time, supply_current, start, stop) * 1e6
    return figures


DROOP_RECORDS = ("clean", "vdd_dip", "vdd_rise", "vss_rise", "vss_dip")


def droop_figures(records, vdd, step=0.05):
    """Delay changes in per cent of the clean delay, for steps of VDD and of the macro's VSS.

    records maps each of DROOP_RECORDS to (time, trig, out, supply, ground), where
    supply and ground are the macro's VDD and VSS pins. Each step must stand at its full
    size at OUT's crossing, and all four must happen at the same time after the trigger.
    """
    if sorted(records) != sorted(DROOP_RECORDS):
        raise WaveformError(f"droop records {sorted(records)}, expected {sorted(DROOP_RECORDS)}")
    expected = {"clean": (0, 0), "vdd_dip": (-step, 0), "vdd_rise": (step, 0), "vss_rise": (0, step),
                "vss_dip": (0, -step)}
    delays, step_times = {}, []
    for name in DROOP_RECORDS:
        time, trig, out, supply, ground = records[name]

        # OUT against the middle of the macro's own rails, moved to where trigger_delays looks
        triggers = trigger_delays(time, trig, out - (supply + ground) / 2 + vdd / 2, vdd)
        if len(triggers) != 1 or triggers[0][2] is None:
            raise WaveformError(f"{name}: {len(triggers)} trigger edges, expected one with an output edge")
        start, _, delays[name] = triggers[0]
        crossing = start + delays[name]

        # the step in place at OUT's crossing
        supply_step, ground_step = expected[name]
        found = (numpy.interp(crossing, time, supply) - vdd, numpy.interp(crossing, time, ground))
        if abs(found[0] - supply_step) > step / 10 or abs(found[1] - ground_step) > step / 10:
            raise WaveformError(f"{name}: VDD and VSS stepped by {found[0] * 1e3:.1f} and {found[1] * 1e3:.1f} mV "
                                f"at OUT's crossing, expected {supply_step * 1e3:.0f} and {ground_step * 1e3:.0f} mV")
        if name == "clean":
            continue

        # the step's halfway time
        rail, level = (supply, vdd + supply_step / 2) if supply_step else (ground, ground_step / 2)
        halfway = crossings(time, rail, level, rising=supply_step + ground_step > 0)
        if len(halfway) != 1 or not start < halfway[0] < crossing:
            raise WaveformError(f"{name}: the step does not fall once between the trigger and OUT's crossing")
        step_times.append(halfway[0] - start)

    # a picosecond apart at most, since one droop_at serves every run
    if max(step_times) - min(step_times) > 1e-12:
        raise WaveformError(f"the steps lie {(max(step_times) - min(step_times)) * 1e12:.1f} ps apart")
    clean = delays["clean"]
    figures = {"delay_ns": clean * 1e9, "step_at_ns": float(numpy.mean(step_times)) * 1e9}
    for name in DROOP_RECORDS[1:]:
        figures[f"{name}_pct"] = (delays[name] - clean) / clean * 100
    figures["droop_pct"] = max(abs(figures["vdd_dip_pct"]), abs(figures["vdd_rise_pct"]))
    figures["ground_pct"] = max(abs(figures["vss_rise_pct"]), abs(figures["vss_dip_pct"]))
    return figures


SWEEP_LINE = re.compile(r"^code_delay\s+(\S+)\s+(\S+)\s*$")
CURRENT_LINE = re.compile(r"^code_current\s+(\S+)\s+(\S+)\s*$")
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


def read_currents(text, codes=32):
    """Output currents by code from lines 'code_current CODE CURRENT_UA'; every code exactly once."""
    currents = values_by_code(text, CURRENT_LINE, range(codes))
    if min(currents.values()) <= 0:
        raise WaveformError("a mirror current is not positive")
    return [currents[code] for code in range(codes)]


def current_step_figures(currents):
    """Steps of the mirror's output current against code (the current rises with the code)."""
    steps = [currents[code + 1] - currents[code] for code in range(len(currents) - 1)]
    mean_step = (currents[-1] - currents[0]) / (len(currents) - 1)
    if mean_step <= 0:
        raise WaveformError("the current does not rise over the code range")
    return {
        "current_code16_ua": currents[16],
        "min_current_step_ua": min(steps),
        "current_step_ratio": max(steps) / mean_step,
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
                               ["time", "v(trig)", "v(out)", "v(vdd)", "i(vdd)", "v(xdut.ramp)", "v(xdut.trip)"])
            signals = (table["time"], table["v(trig)"], table["v(out)"], table["i(vdd)"])
            vdd = float(table["v(vdd)"][0])
            # the train's current and delays come from its own run at a finer step
            train = read_table(os.path.join(folder, "pulse_train_train.dat"), ["time", "v(trig)", "v(out)", "i(vdd)"])
            figures = pulse_train_figures(*signals, vdd, periodic=8)
            figures.update(train_figures(train["time"], train["v(trig)"], train["v(out)"], train["i(vdd)"], vdd,
                                         periodic=8))
            print_figures(figures)
            print_figures(hold_figures(*signals, table["v(xdut.ramp)"], table["v(xdut.trip)"], vdd))
        elif argv == ["recovery"]:
            records = {}
            for code in (0, 31):
                table = read_table(os.path.join(folder, f"recovery_code{code}"),
                                   ["time", "v(trig)", "v(out)", "v(vdd)"])
                records[code] = (table["time"], table["v(trig)"], table["v(out)"])
            print_figures(recovery_figures(records, float(table["v(vdd)"][0])))
        elif argv == ["droop"]:
            columns = ["time", "v(trig)", "v(out)", "v(vdd)", "v(vss)"]
            records = {}
            for name in DROOP_RECORDS:
                table = read_table(os.path.join(folder, f"droop_{name}"), columns)
                records[name] = tuple(table[column] for column in columns)
            print_figures(droop_figures(records, float(records["clean"][3][0])))
        elif argv == ["wake_settle"]:
            def record(name, *extra):
                table = read_table(os.path.join(folder, name), ["time", "v(trig)", "v(out)", "v(vdd)", *extra])
                return tuple(table[column] for column in ["time", "v(trig)", "v(out)", *extra]), float(table["v(vdd)"][0])
            steady = {code: record(f"steady_code{code}")[0] for code in (16, 24)}
            wake, vdd = record("wake_code16", "v(en_src)")
            writes = {(15, 16): record("write_15_16", "v(trim4_src)")[0], (8, 24): record("write_8_24", "v(trim4_src)")[0]}
            print_figures(settle_figures(steady, wake, writes, vdd))
        elif argv == ["en_edges"]:
            table = read_table(os.path.join(folder, "en_edges"),
                               ["time", "v(trig)", "v(en)", "v(out)", "v(vdd)", "i(vdd)"])
            signals = (table["time"], table["v(trig)"], table["v(en)"])
            vdd = float(table["v(vdd)"][0])
            print_figures(en_edges_figures(*signals, table["v(out)"], vdd))
            print_figures(en_low_currents(*signals, table["i(vdd)"], vdd))
        elif argv == ["code_sweep"]:
            with open(os.path.join(folder, "run.log")) as handle:
                print_figures(step_figures(read_sweep(handle.read())))
        elif argv == ["mirror_steps"]:
            with open(os.path.join(folder, "run.log")) as handle:
                print_figures(current_step_figures(read_currents(handle.read())))
        elif argv == ["inversion"]:
            with open(os.path.join(folder, "run.log")) as handle:
                print_figures(inversion_figures(handle.read()))
        else:
            print("usage: python3 -m benches.waveform pulse_train|recovery|droop|wake_settle|en_edges|code_sweep|mirror_steps|inversion", file=sys.stderr)
            return 2
    except (WaveformError, OSError) as error:
        print(f"waveform: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
