"""Production trim of the delay generator.

The tester measures the delay at two codes, fits t_d = a + b / (50 + code),
and programs the code whose predicted delay lies nearest the 5.0 ns target.
The same procedure drives the trim bench, through its own measure function.
"""
import argparse
import math
import sys
import time

BASE_UNITS = 50
CODES = range(32)
PROBE_CODES = (8, 24)
TARGET_NS = 5.0
# TRIM write to stable delay, rounded up from the settle figure in the datasheet
SETTLE_S = 200e-9


class TrimError(Exception):
    pass


def checked_delay(value, code):
    try:
        delay = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: delay {value!r} is not a number") from None
    if not math.isfinite(delay) or delay <= 0:
        raise TrimError(f"code {code}: delay {value!r} is not a positive finite time")
    return delay


def fit(points):
    """Solve a and b of t_d = a + b / (50 + code) through two (code, delay_ns) points."""
    if len(points) != 2:
        raise TrimError(f"the fit takes exactly two points, got {len(points)}")
    (code_1, delay_1), (code_2, delay_2) = points
    if code_1 == code_2:
        raise TrimError(f"both points are at code {code_1}")
    delay_1 = checked_delay(delay_1, code_1)
    delay_2 = checked_delay(delay_2, code_2)
    x_1 = 1.0 / (BASE_UNITS + code_1)
    x_2 = 1.0 / (BASE_UNITS + code_2)
    b = (delay_1 - delay_2) / (x_1 - x_2)
    a = delay_1 - b * x_1
    if b <= 0:
        raise TrimError(f"delay does not fall as the code rises: {delay_1} ns at {code_1}, {delay_2} ns at {code_2}")
    return a, b


def predict(a, b, code):
    return a + b / (BASE_UNITS + code)


def choose_code(a, b, target=TARGET_NS):
    """Code whose predicted delay is nearest the target; a tie goes to the lower code."""
    return min(CODES, key=lambda code: (abs(predict(a, b, code) - target), code))


def trim(measure, target=TARGET_NS, settle=0.0):
    """Run the procedure with measure(code) -> delay in ns; return (code, a, b)."""
    points = []
    for code in PROBE_CODES:
        if settle:
            time.sleep(settle)
        points.append((code, checked_delay(measure(code), code)))
    a, b = fit(points)
    return choose_code(a, b, target), a, b


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the trim code from delays measured at codes 8 and 24.")
    parser.add_argument("delay_8", help="delay at code 8, ns")
    parser.add_argument("delay_24", help="delay at code 24, ns")
    parser.add_argument("--target", type=float, default=TARGET_NS, help="target delay, ns")
    args = parser.parse_args(argv)
    try:
        a, b = fit([(8, args.delay_8), (24, args.delay_24)])
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    code = choose_code(a, b, args.target)
    print(f"code = {code}")
    print(f"predicted_ns = {predict(a, b, code):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
