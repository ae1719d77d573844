"""The sign-off decks and the trim bench, run on a stand-in with a known delay."""
import os
import shutil
import subprocess

import pytest

from benches import ngspice, trim_bench, waveform

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = ".temp 27\n.param vdd=1.8\n"


def known_delay_ns(code):
    return 5.0 - 0.05 * code


@pytest.fixture
def fake_root(tmp_path):
    """A project root whose top level is the stand-in."""
    for name in ("benches/delay.sp", "benches/code_sweep.sp", "benches/pulse_train.sp", "benches/recovery.sp",
                 "benches/en_edges.sp", "benches/fixture.spice"):
        os.makedirs(tmp_path / os.path.dirname(name), exist_ok=True)
        shutil.copy(os.path.join(ROOT, name), tmp_path / name)
    os.makedirs(tmp_path / "spice")
    shutil.copy(os.path.join(ROOT, "tests/cases/fake_delay_generator.spice"), tmp_path / "spice/delay_generator.spice")
    return tmp_path


def run_deck(root, bench):
    with open(root / "benches" / bench) as handle:
        title, body = handle.read().split("\n", 1)
    deck = root / "run.sp"
    deck.write_text("\n".join([title, HEADER, body.replace("$ROOT", str(root))]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=root, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_delay_deck(fake_root):
    figures = ngspice.read_figures(run_deck(fake_root, "delay.sp"), ["delay_ns"])
    assert figures["delay_ns"] == pytest.approx(known_delay_ns(16), abs=0.005)


def test_code_sweep_deck(fake_root):
    delays = waveform.read_sweep(run_deck(fake_root, "code_sweep.sp"))
    assert delays == pytest.approx([known_delay_ns(code) for code in range(32)], abs=0.005)
    figures = waveform.step_figures(delays)
    assert figures["min_step_ps"] == pytest.approx(50, abs=5)
    assert figures["step_ratio"] == pytest.approx(1.0, abs=0.1)
    assert figures["max_step_pct"] == pytest.approx(0.05 / known_delay_ns(31) * 100, abs=0.15)


def test_pulse_train_deck(fake_root):
    run_deck(fake_root, "pulse_train.sp")
    table = waveform.read_table(str(fake_root / "pulse_train.dat"),
                                ["time", "v(trig)", "v(out)", "v(vdd)", "i(vdd)", "v(xdut.ramp)", "v(xdut.trip)"])
    signals = (table["time"], table["v(trig)"], table["v(out)"], table["i(vdd)"])
    figures = waveform.pulse_train_figures(*signals, float(table["v(vdd)"][0]), periodic=8)
    hold = waveform.hold_figures(*signals, table["v(xdut.ramp)"], table["v(xdut.trip)"], float(table["v(vdd)"][0]))
    assert figures["delay_ns"] == pytest.approx(known_delay_ns(16), abs=0.01)
    assert figures["pulse_errors"] == 0
    assert figures["swing_pct"] == pytest.approx(100, abs=0.5)
    # the stand-in's OUT is a controlled source, so VDD carries only its 18k
    assert figures["idd_ua"] == pytest.approx(100, rel=0.01)
    assert hold["hold_excess_ua"] == pytest.approx(0, abs=0.5)
    assert hold["held_ramp_min_v"] == pytest.approx(1.8, abs=1e-3)
    fine = waveform.read_table(str(fake_root / "pulse_train_train.dat"), ["time", "v(trig)", "v(out)", "i(vdd)"])
    train = waveform.train_figures(fine["time"], fine["v(trig)"], fine["v(out)"], fine["i(vdd)"], 1.8, periodic=8)
    assert train["delay_ns"] == pytest.approx(known_delay_ns(16), abs=0.01)
    assert train["idd_ua"] == pytest.approx(100, rel=0.01)


def test_recovery_deck(fake_root):
    # the stand-in has no memory, so every low phase down to 0.5 ns recovers
    run_deck(fake_root, "recovery.sp")
    records = {}
    for code in (0, 31):
        table = waveform.read_table(str(fake_root / f"recovery_code{code}"), ["time", "v(trig)", "v(out)"])
        records[code] = (table["time"], table["v(trig)"], table["v(out)"])
    figures = waveform.recovery_figures(records, 1.8)
    assert figures["quarter_step_ps"] == pytest.approx(12.5, rel=0.01)
    assert figures["low_min_ns"] == pytest.approx(0.5, abs=0.01)


def test_en_edges_deck(fake_root, capsys, monkeypatch):
    # the stand-in ignores EN, so every trigger with EN low gives a pulse: eight in the train,
    # the held one and three while EN is low
    run_deck(fake_root, "en_edges.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(fake_root))
    assert waveform.main(["en_edges"]) == 0
    figures = ngspice.read_figures(capsys.readouterr().out, ["spurious_pulses", "missed_pulses", "first_delay_ns",
                                                              "idd_en_low_static_ua", "idd_en_low_toggle_ua"])
    assert figures["spurious_pulses"] == 12
    assert figures["missed_pulses"] == 0
    assert figures["first_delay_ns"] == pytest.approx(known_delay_ns(16), abs=0.01)
    assert figures["idd_en_low_static_ua"] == pytest.approx(100, rel=0.01)
    assert figures["idd_en_low_toggle_ua"] == pytest.approx(100, rel=0.01)

    # EN's edges as the fixture placed them
    table = waveform.read_table(str(fake_root / "en_edges"), ["time", "v(en)"])
    rises = waveform.crossings(table["time"], table["v(en)"], 0.9)
    falls = waveform.crossings(table["time"], table["v(en)"], 0.9, rising=False)
    assert rises * 1e9 == pytest.approx([204, 315, 410], abs=0.5)
    assert falls * 1e9 == pytest.approx([297.5, 350], abs=0.5)


@pytest.fixture
def trim_run(fake_root, monkeypatch):
    """What signoff gives the trim command: a header at 1.8 V and 27 C and an empty cell netlist."""
    header = fake_root / "header.spice"
    header.write_text(HEADER)
    netlist = fake_root / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.chdir(fake_root)
    for name, value in dict(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=fake_root,
                            SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27").items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_TRIM_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TRIM_TEMP", raising=False)
    return fake_root


def test_trim_bench(trim_run, capsys):
    assert trim_bench.main() == 0
    figures = ngspice.read_figures(capsys.readouterr().out, ["code", "delay_ns", "probe_8_ns", "probe_24_ns"])
    # a + b / (50 + code) through 4.6 ns at 8 and 3.8 ns at 24 is nearest 5.0 ns at code 2
    assert figures["probe_8_ns"] == pytest.approx(4.6, abs=0.005)
    assert figures["probe_24_ns"] == pytest.approx(3.8, abs=0.005)
    assert figures["code"] == 2
    assert figures["delay_ns"] == pytest.approx(4.9, abs=0.005)


def test_trim_bench_fails_when_the_simulation_fails(trim_run):
    (trim_run / "spice/delay_generator.spice").write_text("* empty\n")
    assert trim_bench.main() == 1


def test_trim_condition_replaces_the_header_condition():
    header = "* run at slow\n.temp -40\n.param vdd=1.62\n.param trim_vdd=1.8\n.option seed=3\n"
    lines = trim_bench.condition_header(header, "1.8", "27").splitlines()
    assert lines.count(".temp 27") == 1 and ".temp -40" not in lines
    assert lines.count(".param vdd=1.8") == 1 and ".param vdd=1.62" not in lines
    assert ".param trim_vdd=1.8" in lines and ".option seed=3" in lines


def test_trim_bench_uses_the_macro_that_signoff_gives(trim_run, capsys):
    # the stand-in top comes with signoff's netlist, as the drawn macro's extraction does
    (trim_run / "cells.spice").write_text((trim_run / "spice/delay_generator.spice").read_text())
    (trim_run / "spice/delay_generator.spice").write_text("* empty\n")
    assert trim_bench.main() == 0
    figures = ngspice.read_figures(capsys.readouterr().out, ["code"])
    assert figures["code"] == 2
    deck = (trim_run / "trim_session.sp").read_text()
    assert "spice/delay_generator.spice" not in deck and ".control" not in deck


def test_trim_deck_needs_the_top_include_when_the_macro_is_given():
    template = "* delay\n.param code=16\n.include $ROOT/benches/fixture.spice\n.control\ntran 20p 15n\n.endc\n"
    with pytest.raises(ngspice.SimulationError):
        trim_bench.delay_deck(template, HEADER, "cells.spice", "/root", 4, "1.8", "27", top_given=True)


def test_trim_deck_needs_a_control_block():
    template = "* delay\n.param code=16\n"
    with pytest.raises(ngspice.SimulationError):
        trim_bench.delay_deck(template, HEADER, "cells.spice", "/root", 4, "1.8", "27")


def test_trim_session_runs_each_delay_at_its_own_condition(trim_run):
    # the stand-in's delay falls 50 ps a code; the temperature must follow each call
    context = trim_bench.bench_context(str(trim_run), HEADER, str(trim_run / "cells.spice"), str(trim_run))
    with trim_bench.DelaySession(**context) as session:
        assert session.measure(8, "1.8", "27") == pytest.approx(known_delay_ns(8), abs=0.005)
        assert session.measure(24, "1.62", "-40") == pytest.approx(known_delay_ns(24), abs=0.005)
        assert session.measure(4, "1.98", "85") == pytest.approx(known_delay_ns(4), abs=0.005)
    log = (trim_run / "trim_session.log").read_text()
    assert [float(temp) for temp in trim_bench.ANALYSIS_TEMP.findall(log)] == [27, -40, 85]
    assert (trim_run / "trim_session.sp").read_text().count(".param code=8") == 1


def test_trim_deck_sets_more_params_of_the_template():
    template = "* delay\n.param code=16\n.param edge=100p\n.control\ntran 30p 15n\n.endc\n"
    deck, _ = trim_bench.delay_deck(template, HEADER, "cells.spice", "/root", 4, "1.8", "27",
                                    params={"edge": "300p"}, title="trigger edge bench")
    assert ".param code=4\n.param edge=300p\n" in deck
    assert deck.startswith("* trigger edge bench, from code 4 at 1.8 V and 27 C\n")
    with pytest.raises(ngspice.SimulationError):
        trim_bench.delay_deck(template, HEADER, "cells.spice", "/root", 4, "1.8", "27", params={"width": "1n"})
