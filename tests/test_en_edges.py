import numpy
import pytest

from benches import waveform

VDD = 1.8
STEP = 10e-12
COLUMNS = "time v(trig) v(en) v(out) v(vdd) i(vdd)"


def edge(time, at, rise=100e-12):
    return numpy.clip((time - at) / rise, 0, 1)


def record(triggers, enable, pulses, stop=500e-9):
    """TRIG high over each (rise, fall), EN toggling at each listed time from low, OUT pulses (rise, fall, height)."""
    time = numpy.arange(0, stop, STEP)
    trig = sum((edge(time, rise) - edge(time, fall) for rise, fall in triggers), numpy.zeros_like(time))
    en = sum(((-1) ** k * edge(time, at) for k, at in enumerate(enable)), numpy.zeros_like(time))
    out = sum((height * (edge(time, rise) - edge(time, fall)) for rise, fall, height in pulses), numpy.zeros_like(time))
    # 1 uA at rest and 2 uA more while TRIG is high, drawn from the source
    supply = -(1e-6 + 2e-6 * trig)
    return time, trig * VDD, en * VDD, out * VDD, supply


def bench_pattern(first_delay=4.4e-9, extra_pulses=(), dropped=()):
    """The deck's pattern in ns: a train with EN low, EN rising into a held trigger, plain triggers,
    EN low from mid-ramp, EN low, EN back. A macro whose ARM_B is NAND(TRIG, EN) answers EN's
    rises with a pulse."""
    n = 1e-9
    triggers = [(rise * n, (rise + 10) * n) for rise in range(40, 200, 20)]
    triggers += [(200 * n, 230 * n)]
    plain = [(rise * n, (rise + 10) * n) for rise in (235, 255, 275)]
    triggers += plain + [(295 * n, 345 * n)]
    triggers += [(rise * n, (rise + 10) * n) for rise in (355, 375, 395)]
    woken = [(415 * n, 435 * n)] + [(rise * n, (rise + 10) * n) for rise in (445, 465, 485)]
    triggers += woken
    enable = [204 * n, 297.5 * n, 315 * n, 350 * n, 410 * n]
    pulses = [(212 * n, 230.5 * n, 1.0), (324 * n, 345.5 * n, 1.0)]
    pulses += [(rise + 5 * n, fall + 0.5 * n, 1.0) for rise, fall in plain + woken[1:]]
    pulses += [(woken[0][0] + first_delay, woken[0][1] + 0.5 * n, 1.0)]
    pulses = [pulse for pulse in pulses if round(pulse[0] / n) not in dropped] + list(extra_pulses)
    return record(triggers, enable, pulses)


def figures(signals):
    time, trig, en, out, _ = signals
    return waveform.en_edges_figures(time, trig, en, out, VDD)


def test_known_pattern():
    found = figures(bench_pattern())
    assert found["spurious_pulses"] == 2
    assert found["missed_pulses"] == 0
    assert found["runt_pulses"] == 0
    assert found["first_delay_ns"] == pytest.approx(4.4, abs=1e-3)


def test_runt_without_trigger_is_spurious():
    found = figures(bench_pattern(extra_pulses=[(400e-9, 401e-9, 0.3)]))
    assert found["spurious_pulses"] == 3
    assert found["runt_pulses"] == 1


def test_pulse_before_its_edge_is_not_started_by_it():
    # the pulse of the trigger at 255 ns rises 1.5 ns ahead of it
    found = figures(bench_pattern(dropped=[260], extra_pulses=[(253.5e-9, 255.5e-9, 1.0)]))
    assert found["spurious_pulses"] == 3
    assert found["missed_pulses"] == 1


def test_pulse_past_the_window_is_spurious():
    # 20.5 ns after the first trigger that follows EN, which has 30 ns to the next
    found = figures(bench_pattern(dropped=[419], extra_pulses=[(415e-9 + 20.5e-9, 437e-9, 1.0)]))
    assert found["spurious_pulses"] == 3


def test_late_pulse_inside_the_window_is_started():
    # a trigger inside the wake-up may take twice the settled delay
    found = figures(bench_pattern(dropped=[419], extra_pulses=[(415e-9 + 19.5e-9, 437e-9, 1.0)]))
    assert found["spurious_pulses"] == 2
    assert found["first_delay_ns"] == pytest.approx(19.5, abs=1e-3)


def test_edge_starts_one_pulse_only():
    found = figures(bench_pattern(dropped=[260], extra_pulses=[(260e-9, 261e-9, 1.0), (262e-9, 265.5e-9, 1.0)]))
    assert found["spurious_pulses"] == 3
    assert found["missed_pulses"] == 0


def test_missed_and_runt_triggers_count():
    assert figures(bench_pattern(dropped=[280]))["missed_pulses"] == 1
    found = figures(bench_pattern(dropped=[280], extra_pulses=[(280e-9, 281e-9, 0.4)]))
    assert (found["missed_pulses"], found["spurious_pulses"], found["runt_pulses"]) == (1, 2, 1)


def test_edge_after_a_late_en_rise_need_not_pulse():
    # EN rises inside the low phase before the edge at 45 ns, and is high around the edge at 65 ns
    n = 1e-9
    triggers = [(5 * n, 15 * n), (25 * n, 35 * n), (45 * n, 55 * n), (65 * n, 75 * n)]
    signals = record(triggers, [2 * n, 38 * n, 41 * n], [(10 * n, 15.5 * n, 1.0), (30 * n, 35.5 * n, 1.0)], stop=90 * n)
    found = figures(signals)
    assert found["missed_pulses"] == 1
    assert found["first_delay_ns"] == pytest.approx(5.0, abs=1e-3)


def test_first_trigger_without_pulse_fails():
    with pytest.raises(waveform.WaveformError):
        figures(bench_pattern(dropped=[419]))


def test_no_trigger_edge_fails():
    time, trig, en, out, _ = bench_pattern()
    with pytest.raises(waveform.WaveformError):
        waveform.en_edges_figures(time, numpy.zeros_like(trig), en, out, VDD)


def test_known_currents():
    time, trig, en, _, supply = bench_pattern()
    found = waveform.en_low_currents(time, trig, en, supply, VDD)
    assert found["idd_en_low_static_ua"] == pytest.approx(1.0, rel=1e-6)
    assert found["idd_en_low_toggle_ua"] == pytest.approx(2.0, rel=1e-3)


def test_currents_need_a_periodic_train():
    time, trig, en, _, supply = bench_pattern()
    trig[(time > 99e-9) & (time < 115e-9)] = VDD
    with pytest.raises(waveform.WaveformError):
        waveform.en_low_currents(time, trig, en, supply, VDD)
    time, trig, en, _, supply = bench_pattern()
    trig[time < 150e-9] = 0
    with pytest.raises(waveform.WaveformError):
        waveform.en_low_currents(time, trig, en, supply, VDD)


def write_record(folder, signals, header=COLUMNS):
    time, trig, en, out, supply = signals
    table = numpy.column_stack([time, trig, en, out, numpy.full_like(time, VDD), supply])
    numpy.savetxt(folder / "en_edges", table[:, :len(header.split())], header=header, comments="")


def test_main_reads_the_record(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, bench_pattern())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.main(["en_edges"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "spurious_pulses = 2" in lines
    assert "missed_pulses = 0" in lines
    assert "idd_en_low_static_ua = 1" in lines


def test_main_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.main(["en_edges"]) != 0
    write_record(tmp_path, bench_pattern(), header=COLUMNS.rsplit(" ", 1)[0])
    assert waveform.main(["en_edges"]) != 0
    write_record(tmp_path, bench_pattern())
    text = (tmp_path / "en_edges").read_text().splitlines()
    text[100] = text[100].replace(" ", " x", 1)
    (tmp_path / "en_edges").write_text("\n".join(text) + "\n")
    assert waveform.main(["en_edges"]) != 0
    time, trig, en, out, supply = bench_pattern()
    write_record(tmp_path, (time, numpy.zeros_like(trig), en, out, supply))
    assert waveform.main(["en_edges"]) != 0
