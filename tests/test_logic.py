"""The trim search testbench through scripts/logic.sh, on the committed tables and on broken ones."""
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "rtl/tb/delay_tables.csv")


def run_bench(tables, tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([os.path.join(ROOT, "scripts/logic.sh"), "bench", str(tables)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def figure(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, text[-2000:]
    return float(lines[0].split("=")[1])


def rewritten(tmp_path, change):
    with open(TABLES) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "tables.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_committed_tables_pass(tmp_path):
    result = run_bench(TABLES, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "cases") == 90


def test_doubled_delays_fail_every_case(tmp_path):
    def doubled(lines):
        out = []
        for line in lines:
            fields = line.split(",")
            if len(fields) == 3 and fields[1].isdigit():
                line = f"{fields[0]},{fields[1]},{2 * float(fields[2]):.4f}"
            out.append(line)
        return out

    result = run_bench(rewritten(tmp_path, doubled), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") >= 90


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("slow,7,")],
    lambda lines: [line.replace("fast,3,", "fast,3,x") for line in lines],
    lambda lines: lines[:40],
])
def test_a_garbled_table_stops_the_bench(tmp_path, change):
    assert run_bench(rewritten(tmp_path, change), tmp_path).returncode != 0


def test_a_missing_table_stops_the_bench(tmp_path):
    assert run_bench(tmp_path / "missing.csv", tmp_path).returncode != 0
