"""Figures of the trim search's ORFS run: route violations, worst slacks and the sampler's delays."""
import json
import math
import os
import sys

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack", "hold_slack")
SAMPLER = ("sampler_setup", "sampler_clock", "sampler_data")

# flow metrics that the corner table must agree with
FLOW_WORST = {"setup_slack": "finish__timing__setup__ws", "hold_slack": "finish__timing__hold__ws"}
# the metrics keep fewer digits than the table
AGREEMENT_NS = 0.002


class FlowReportError(Exception):
    pass


def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: no number for {key}")
    return value


def read_corner_table(path):
    """Values by corner and quantity, from lines 'CORNER QUANTITY VALUE'; every one must be there once."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from None
    table = {corner: {} for corner in CORNERS}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in table or fields[1] not in SLACKS + SAMPLER:
            raise FlowReportError(f"{path}: garbled line {line!r}")
        corner, quantity, text = fields
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}: garbled value in {line!r}") from None
        # OpenSTA gives a huge slack where no path is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowReportError(f"{path}: no timed path behind {line!r}")
        if quantity in table[corner]:
            raise FlowReportError(f"{path}: {corner} {quantity} given twice")
        table[corner][quantity] = value
    for corner in CORNERS:
        missing = [quantity for quantity in SLACKS + SAMPLER if quantity not in table[corner]]
        if missing:
            raise FlowReportError(f"{path}: {corner} lacks {', '.join(missing)}")
    return table


def figures(logs_dir, table_path):
    """The bench's figures in printing order, as (name, value)."""
    route_path = os.path.join(logs_dir, "5_2_route.json")
    violations = metric(read_metrics(route_path), "detailedroute__route__drc_errors", route_path)
    if violations != int(violations) or violations < 0:
        raise FlowReportError(f"{route_path}: {violations} is not a count of violations")
    table = read_corner_table(table_path)

    report_path = os.path.join(logs_dir, "6_report.json")
    report = read_metrics(report_path)
    result = [("route_violations", int(violations))]
    for quantity in SLACKS:
        worst = min(table[corner][quantity] for corner in CORNERS)
        flow_worst = metric(report, FLOW_WORST[quantity], report_path)
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise FlowReportError(f"worst {quantity} {worst:.4f} ns differs from the flow's {flow_worst:.4f} ns")
        result.append((f"{quantity}_ns", worst))
    for corner in CORNERS:
        for quantity in SAMPLER:
            result.append((f"{quantity}_{corner}_ns", table[corner][quantity]))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m benches.flow_report LOGS_DIR CORNER_TABLE", file=sys.stderr)
        return 2
    try:
        lines = figures(*argv)
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
