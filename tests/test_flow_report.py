import json
import shutil
from pathlib import Path

import pytest

from benches import flow_report

CASES = Path(__file__).parent / "cases"
LOGS = CASES / "flow_logs"
TABLE = CASES / "flow_corners.txt"


def copy_logs(tmp_path, route_errors=None, report=None):
    logs = tmp_path / "logs"
    shutil.copytree(LOGS, logs)
    if route_errors is not None:
        route = json.loads((logs / "5_2_route.json").read_text())
        route["detailedroute__route__drc_errors"] = route_errors
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if report is not None:
        (logs / "6_report.json").write_text(json.dumps(report))
    return str(logs)


def swapped_table(tmp_path):
    swap = {"slow": "fast", "fast": "slow"}
    lines = []
    for line in TABLE.read_text().splitlines():
        corner, rest = line.split(" ", 1)
        lines.append(f"{swap[corner]} {rest}")
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(reversed(lines)) + "\n")
    return str(path)


def test_known_answer():
    # setup binds at slow and hold at fast, in the routed trim search
    figures = dict(flow_report.figures(str(LOGS), str(TABLE)))
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(13.3474, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.2769, abs=1e-4)
    assert figures["sampler_setup_slow_ns"] == pytest.approx(0.1213, abs=1e-4)
    assert figures["sampler_clock_slow_ns"] == pytest.approx(0.4493, abs=1e-4)
    assert figures["sampler_data_slow_ns"] == pytest.approx(0.3167, abs=1e-4)
    assert figures["sampler_setup_fast_ns"] == pytest.approx(0.0327, abs=1e-4)
    assert figures["sampler_clock_fast_ns"] == pytest.approx(0.1660, abs=1e-4)
    assert figures["sampler_data_fast_ns"] == pytest.approx(0.1016, abs=1e-4)


def test_violations_are_counted(tmp_path):
    figures = dict(flow_report.figures(copy_logs(tmp_path, route_errors=3), str(TABLE)))
    assert figures["route_violations"] == 3


def test_worst_in_both_orders(tmp_path):
    figures = dict(flow_report.figures(str(LOGS), swapped_table(tmp_path)))
    assert figures["setup_slack_ns"] == pytest.approx(13.3474, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.2769, abs=1e-4)
    assert figures["sampler_clock_slow_ns"] == pytest.approx(0.1660, abs=1e-4)
    assert figures["sampler_clock_fast_ns"] == pytest.approx(0.4493, abs=1e-4)


def test_printed_lines(capsys):
    assert flow_report.main([str(LOGS), str(TABLE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["route_violations = 0", "setup_slack_ns = 13.3474", "hold_slack_ns = 0.2769"]
    assert len(lines) == 9


def test_disagreeing_flow_metric_fails(tmp_path):
    report = json.loads((LOGS / "6_report.json").read_text())
    report["finish__timing__hold__ws"] = -0.2769
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(copy_logs(tmp_path, report=report), str(TABLE))


@pytest.mark.parametrize("text", [
    "",
    "slow setup_slack 13.3\n",
    TABLE.read_text().replace("fast hold_slack 0.27691849597194423", "fast hold_slack 0.2769 ns"),
    TABLE.read_text().replace("fast hold_slack 0.27691849597194423", "fast hold_slack nan"),
    TABLE.read_text().replace("fast hold_slack 0.27691849597194423", "fast hold_slack 1e+30"),
    TABLE.read_text().replace("fast", "typical"),
    TABLE.read_text() + "slow setup_slack 13.3\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "corners.txt"
    path.write_text(text)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(str(LOGS), str(path))


def test_missing_or_garbled_files_fail(tmp_path, capsys):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(str(LOGS), str(tmp_path / "absent.txt"))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(str(tmp_path / "absent"), str(TABLE))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(copy_logs(tmp_path, route_errors="many"), str(TABLE))
    logs = tmp_path / "logs"
    (logs / "6_report.json").write_text("{\"finish__timing__setup__ws\": 13.3")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(str(logs), str(TABLE))
    assert flow_report.main([str(logs), str(TABLE)]) == 1
    assert capsys.readouterr().out == ""
