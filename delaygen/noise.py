"""Jitter from the integrated noise on the held ramp, read from the ASCII rawfile of ngspice's noise2 plot."""
import math

# integrated output noise of the resistors inside the noise copy's mirror
RESISTOR_PREFIX = "onoise_total_r.xnmirror."
PART_SUFFIXES = ("_1overf", "_thermal")


class NoiseError(Exception):
    pass


def read_integrated(path):
    """Names and values of a one-point ASCII rawfile; every variable must have exactly one number."""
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
    if points != 1:
        raise NoiseError(f"{path}: {points} points, expected the one integrated point")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        name = fields[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    values = lines[values_at:values_at + count]
    if len(values) != count:
        raise NoiseError(f"{path}: {len(values)} values for {count} variables")
    try:
        numbers = [float(line.split()[-1]) for line in values]
    except (ValueError, IndexError):
        raise NoiseError(f"{path}: a value is not a number") from None
    return dict(zip(names, numbers))


def resistor_share(integrated):
    """Share of the total noise power on the ramp that the mirror's bias resistor makes."""
    total = integrated.get("onoise_total")
    if total is None or not math.isfinite(total) or total <= 0:
        raise NoiseError("no positive onoise_total")
    parts = [value for name, value in integrated.items()
             if name.startswith(RESISTOR_PREFIX) and not name.endswith(PART_SUFFIXES)]
    if not parts:
        raise NoiseError(f"no resistor noise under {RESISTOR_PREFIX}")
    share = sum(value ** 2 for value in parts) / total ** 2
    if not 0 < share < 1:
        raise NoiseError(f"resistor noise share {share:.3g} is not between 0 and 1")
    return share


def band_start(ramp_s):
    """Lowest frequency of the band that a ramp of ramp_s integrates, 1/(2 pi^2 T_ramp)."""
    if not math.isfinite(ramp_s) or ramp_s <= 0:
        raise NoiseError(f"ramp time {ramp_s!r} s is not a positive time")
    return 1 / (2 * math.pi ** 2 * ramp_s)


def rms_jitter(noise_v, slope_v_per_s):
    """RMS delay jitter in seconds from the rms noise voltage and the falling ramp's slope."""
    if not math.isfinite(noise_v) or noise_v <= 0:
        raise NoiseError(f"noise {noise_v!r} V is not a positive voltage")
    if not math.isfinite(slope_v_per_s) or slope_v_per_s <= 0:
        raise NoiseError(f"slope {slope_v_per_s!r} V/s is not a falling ramp's")
    return noise_v / slope_v_per_s
