"""Jitter from the noise spectrum of the held ramp, read from the ASCII rawfile of ngspice's noise1 plot.

A current noise i(t) integrated on C for a ramp of length T leaves the voltage
(1/C) * integral of i over T, whose variance is the held node's voltage spectrum S_v
weighted by the ramp's own window 4 sin^2(pi f T). The band estimate instead takes S_v
unweighted from 1/(2 pi^2 T) upward. Both give S_i T / (2 C^2) for a white S_i; they part
when the noise is not white, and the jitter reads the larger.
"""
import math

import numpy

# the noise copy's mirror instance, as in benches/jitter_noise.sp
MIRROR = "xnmirror"
GROUPS = ("output", "reference", "cascode", "resistor", "flicker", "rest")
FLICKER_PARTS = (".1overf", "_1overf")
# integration: points per segment, and per period of the window at least
SEGMENT_POINTS = 33
PERIOD_POINTS = 128
# the window integral must not move by more than this when it starts a decade higher
SETTLED = 1e-3


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Frequencies and the named noise densities (V/sqrt(Hz)) of a multi-point ASCII rawfile."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NoiseError(f"{path}: not an ASCII rawfile with variables and values") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: no frequency and onoise_spectrum")
    values = [line for line in lines[values_at:] if line.strip()]
    if len(values) != count * points:
        raise NoiseError(f"{path}: {len(values)} values for {count} variables at {points} points")
    try:
        numbers = numpy.array([float(line.split()[-1]) for line in values]).reshape(points, count)
    except (ValueError, IndexError):
        raise NoiseError(f"{path}: a value is not a number") from None
    frequency = numbers[:, 0]
    if points < 2 or not numpy.all(numpy.isfinite(numbers)) or numpy.any(numpy.diff(frequency) <= 0) \
            or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies must rise from above 0 Hz and every value be finite")
    return frequency, {name: numbers[:, index] for index, name in enumerate(names[1:], 1)}


def band_start(ramp_s):
    """Lowest frequency of the band that a ramp of ramp_s integrates, 1/(2 pi^2 T_ramp)."""
    if not math.isfinite(ramp_s) or ramp_s <= 0:
        raise NoiseError(f"ramp time {ramp_s!r} s is not a positive time")
    return 1 / (2 * math.pi ** 2 * ramp_s)


def weights(frequency, start, ramp_s=None):
    """Weights w with sum(w * S) the integral of a power density S from start to the last frequency.

    Between two points f^2 S runs linearly in log f, which holds a white current on a
    capacitor exactly; the integral is linear in S, so the parts of a sum add up to its
    integral. With ramp_s the density is weighted by the ramp's window 4 sin^2(pi f T).
    """
    frequency = numpy.asarray(frequency, dtype=float)
    if not start < frequency[-1] or start <= 0:
        raise NoiseError(f"start {start!r} Hz is not inside the spectrum up to {frequency[-1]:.4g} Hz")
    if start < frequency[0]:
        raise NoiseError(f"the spectrum starts at {frequency[0]:.4g} Hz, above the start {start:.4g} Hz")
    result = numpy.zeros(len(frequency))
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        if high <= start:
            continue
        begin = max(low, start)
        count = SEGMENT_POINTS
        if ramp_s is not None:
            count = max(count, int(math.ceil((high - begin) * ramp_s * PERIOD_POINTS)) + 1)
        grid = numpy.linspace(begin, high, count)
        share = numpy.log(grid / low) / math.log(high / low)
        kernel = 1 / grid ** 2
        if ramp_s is not None:
            kernel = kernel * 4 * numpy.sin(math.pi * grid * ramp_s) ** 2
        result[index] += low ** 2 * numpy.trapezoid((1 - share) * kernel, grid)
        result[index + 1] += high ** 2 * numpy.trapezoid(share * kernel, grid)
    return result


def integrals(frequency, ramp_s, window_from, densities):
    """Band and window integral of each named power density, in V^2."""
    band = weights(frequency, band_start(ramp_s))
    window = weights(frequency, window_from, ramp_s)
    return {name: (float(numpy.dot(band, density)), float(numpy.dot(window, density)))
            for name, density in densities.items()}


def window_moves(frequency, ramp_s, window_from, density):
    """Share of the window integral below a decade above its start; it must be under SETTLED."""
    whole = float(numpy.dot(weights(frequency, window_from, ramp_s), density))
    later = float(numpy.dot(weights(frequency, 10 * window_from, ramp_s), density))
    if not whole > 0:
        raise NoiseError(f"window integral {whole!r} V^2 is not positive")
    moved = (whole - later) / whole
    if not abs(moved) < SETTLED:
        raise NoiseError(f"the window integral still moves by {moved:.3%} over the decade above "
                         f"{window_from:.4g} Hz: start the spectrum lower")
    return moved


def generators(densities):
    """Each noise generator's total power density and its flicker part, by the generator's name.

    A name is a part when, less its last '.x' or '_x', it names another vector.
    """
    def parent(name):
        for separator in (".", "_"):
            if separator in name:
                head = name.rsplit(separator, 1)[0]
                if head in densities:
                    return head
        return None

    totals = {}
    for name, value in densities.items():
        if name.startswith("onoise") and name != "onoise_spectrum" and parent(name) is None:
            totals[name] = [value ** 2, numpy.zeros_like(value)]
    for name, value in densities.items():
        if name.endswith(FLICKER_PARTS) and parent(name) in totals:
            totals[parent(name)][1] = totals[parent(name)][1] + value ** 2
    if not totals:
        raise NoiseError("no noise generators in the spectrum")
    return totals


def instance(generator):
    """The mirror's own instance name that a generator belongs to, or None outside the mirror."""
    path = generator[len("onoise"):].lstrip("_.").split(".")
    if len(path) > 2 and path[1] == MIRROR:
        return path[2]
    return None


def mirror_groups(netlist):
    """Group of each device of the first mirror_trim subcircuit in a netlist, by lower-case instance name.

    Units and cascodes are found by their connection, so the drawn extraction and the
    schematic read alike: a unit's source is VSS and its drain is a cascode's source and
    nothing else; the pair is a reference pair when the cascode's drain is the unit's gate
    (VB), and an output pair when it is IOUT. Every resistor of the mirror is the bias
    resistor's group.
    """
    devices, inside = [], False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == "mirror_trim":
            inside = True
        elif inside and head == ".ends":
            break
        elif inside and head[0] in "xmr":
            devices.append(fields)
    if not devices:
        raise NoiseError("no mirror_trim subcircuit in the netlist")

    groups, fets, uses = {}, [], {}
    for fields in devices:
        name = fields[0].lower()
        # R name node node value, or X name node node body kit_resistor; a FET is name d g s b model
        if name.startswith("r") or (len(fields) > 4 and "res" in fields[4].lower()):
            groups[name] = "resistor"
        elif len(fields) > 5:
            drain, gate, source = (net.lower() for net in fields[1:4])
            fets.append((name, drain, gate, source))
            for net in (drain, gate, source):
                uses[net] = uses.get(net, 0) + 1
    cascode_by_source = {}
    for name, drain, gate, source in fets:
        cascode_by_source.setdefault(source, []).append((name, drain))
    for name, drain, gate, source in fets:
        pairs = cascode_by_source.get(drain, [])
        if source != "vss" or drain == "vss" or len(pairs) != 1 or uses[drain] != 2:
            continue
        cascode, top = pairs[0]
        kind = "reference" if top == gate else "output" if top == "iout" else None
        if kind:
            groups[name], groups[cascode] = kind, "cascode"
    for group in ("output", "reference", "cascode", "resistor"):
        if group not in groups.values():
            raise NoiseError(f"the mirror has no device of the group {group}")
    return groups


def group_densities(sources, groups, spectrum):
    """Power density of each group from generators(); flicker of every device is one group, the rest another."""
    split = {group: 0.0 for group in GROUPS}
    for generator, (total, flicker) in sources.items():
        own = groups.get(instance(generator), "rest")
        split[own] = split[own] + total - flicker
        split["flicker"] = split["flicker"] + flicker
    if not numpy.allclose(sum(split.values()), spectrum, rtol=1e-6, atol=0):
        raise NoiseError("the generators' noise does not add up to onoise_spectrum")
    return split


def resistor_density(sources, groups):
    """Power density of the mirror's resistors from generators(), flicker included."""
    parts = [total for generator, (total, _) in sources.items() if groups.get(instance(generator)) == "resistor"]
    if not parts:
        raise NoiseError(f"no resistor noise under {MIRROR}")
    return sum(parts)


def jitter_estimate(path, groups, ramp_s, slope, start):
    """Both integrals of a held ramp's noise1 rawfile, the jitter of each and the larger, and the split.

    The split gives each group's share of the band and of the window power; the resistor
    share is the band share of the mirror's resistors with their flicker, as the resistor
    row reads it.
    """
    frequency, densities = read_spectrum(path)
    sources = generators(densities)
    total = densities["onoise_spectrum"] ** 2
    parts = group_densities(sources, groups, total)
    moved = window_moves(frequency, ramp_s, start, total)
    powers = integrals(frequency, ramp_s, start, dict(parts, total=total, resistors=resistor_density(sources, groups)))
    band, window = powers["total"]
    rms_band = rms_jitter(math.sqrt(band), slope)
    rms_window = rms_jitter(math.sqrt(window), slope)
    return dict(band_v=math.sqrt(band), window_v=math.sqrt(window), moved=moved, rms_band_s=rms_band,
                rms_window_s=rms_window, rms_s=max(rms_band, rms_window), share=powers["resistors"][0] / band,
                split={group: (powers[group][0] / band, powers[group][1] / window) for group in GROUPS})


def rms_jitter(noise_v, slope_v_per_s):
    """RMS delay jitter in seconds from the rms noise voltage and the falling ramp's slope."""
    if not math.isfinite(noise_v) or noise_v <= 0:
        raise NoiseError(f"noise {noise_v!r} V is not a positive voltage")
    if not math.isfinite(slope_v_per_s) or slope_v_per_s <= 0:
        raise NoiseError(f"slope {slope_v_per_s!r} V/s is not a falling ramp's")
    return noise_v / slope_v_per_s
