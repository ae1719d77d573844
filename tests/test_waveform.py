import numpy
import pytest

from benches import waveform

VDD = 1.8
STEP = 10e-12


def edge(time, at, rise=100e-12):
    return numpy.clip((time - at) / rise, 0, 1)


def train(delays, extra_edge=None, supply_ua=85.0):
    """Eight 50 MHz triggers, a held one falling at 300 ns, then rest; OUT follows each rise by its delay."""
    time = numpy.arange(0, 420e-9, STEP)
    trig = numpy.zeros_like(time)
    out = numpy.zeros_like(time)
    rises = [5e-9 + 20e-9 * k for k in range(9)]
    for k, rise in enumerate(rises):
        fall = rise + 10e-9 if k < 8 else 300e-9
        trig += edge(time, rise) - edge(time, fall)
        out += edge(time, rise + delays[k]) - edge(time, fall + 0.5e-9)
    if extra_edge is not None:
        out -= edge(time, extra_edge - 20e-9) - edge(time, extra_edge)
    supply = numpy.full_like(time, -supply_ua * 1e-6)
    return time, trig * VDD, out * VDD, supply


def test_known_train():
    delays = [5.0e-9] * 9
    delays[3] = 5.02e-9
    figures = waveform.pulse_train_figures(*train(delays), VDD, periodic=8)
    assert figures["delay_ns"] == pytest.approx(5.0025, abs=1e-3)
    assert figures["delay_spread_ps"] == pytest.approx(20, abs=0.5)
    assert figures["pulse_errors"] == 0
    assert figures["swing_pct"] == pytest.approx(100, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(85.0, rel=1e-6)


def test_spread_does_not_depend_on_order():
    early = [4.98e-9] + [5.0e-9] * 8
    late = [5.0e-9] * 7 + [4.98e-9, 5.0e-9]
    for delays in (early, late):
        assert waveform.pulse_train_figures(*train(delays), VDD, periodic=8)["delay_spread_ps"] == pytest.approx(20, abs=0.5)


def test_second_edge_while_trigger_held_is_an_error():
    figures = waveform.pulse_train_figures(*train([5e-9] * 9, extra_edge=250e-9), VDD, periodic=8)
    assert figures["pulse_errors"] == 1


def test_missing_output_pulse_is_an_error():
    time, trig, out, supply = train([5e-9] * 9)
    out[(time > 60e-9) & (time < 80e-9)] = 0
    figures = waveform.pulse_train_figures(time, trig, out, supply, VDD, periodic=8)
    assert figures["pulse_errors"] == 1


def test_supply_sign_and_scale():
    figures = waveform.pulse_train_figures(*train([5e-9] * 9, supply_ua=40.0), VDD, periodic=8)
    assert figures["idd_ua"] == pytest.approx(40.0, rel=1e-6)


def test_train_figures_match_the_whole_record():
    delays = [5.0e-9] * 9
    delays[6] = 5.03e-9
    signals = train(delays, supply_ua=40.0)
    figures = waveform.train_figures(*signals, VDD, periodic=8)
    whole = waveform.pulse_train_figures(*signals, VDD, periodic=8)
    assert figures["delay_spread_ps"] == pytest.approx(30, abs=0.5)
    assert figures["idd_ua"] == pytest.approx(40.0, rel=1e-6)
    for name in ("idd_ua", "delay_ns", "delay_spread_ps"):
        assert figures[name] == pytest.approx(whole[name])


def test_train_cut_after_the_ninth_trigger():
    # the train's own record stops a few ns after the ninth trigger rises
    time, trig, out, supply = train([5e-9] * 9)
    kept = time <= 170e-9
    figures = waveform.train_figures(time[kept], trig[kept], out[kept], supply[kept], VDD, periodic=8)
    assert figures["delay_ns"] == pytest.approx(5.0, abs=1e-3)


def test_train_trigger_without_edge_fails():
    time, trig, out, supply = train([5e-9] * 9)
    out[(time > 60e-9) & (time < 80e-9)] = 0
    with pytest.raises(waveform.WaveformError):
        waveform.train_figures(time, trig, out, supply, VDD, periodic=8)


def test_wrong_trigger_count_fails():
    time, trig, out, supply = train([5e-9] * 9)
    trig[time > 150e-9] = 0
    with pytest.raises(waveform.WaveformError):
        waveform.pulse_train_figures(time, trig, out, supply, VDD, periodic=8)
    with pytest.raises(waveform.WaveformError):
        waveform.train_figures(time, trig, out, supply, VDD, periodic=8)


def sweep_text(delays):
    return "\n".join(f"code_delay {code} {delay}" for code, delay in enumerate(delays))


def test_known_sweep():
    delays = [0.65 + 259.2 / (48 + code) for code in range(32)]
    figures = waveform.step_figures(waveform.read_sweep(sweep_text(delays)))
    first_step = delays[0] - delays[1]
    assert figures["min_step_ps"] == pytest.approx((delays[30] - delays[31]) * 1e3)
    assert figures["step_ratio"] == pytest.approx(first_step / ((delays[0] - delays[31]) / 31))
    assert figures["max_step_pct"] == pytest.approx(first_step / delays[1] * 100)


def test_non_monotonic_step_is_negative_wherever_it_is():
    for code in (2, 28):
        delays = [6.0 - 0.04 * k for k in range(32)]
        delays[code] = delays[code + 1] - 0.01
        assert waveform.step_figures(delays)["min_step_ps"] == pytest.approx(-10, abs=1e-6)


@pytest.mark.parametrize("text", ["", "code_delay 3 4.9", sweep_text([5.0] * 31), sweep_text([5.0] * 32) + "\ncode_delay 4 5.0",
                                  sweep_text([5.0] * 31) + "\ncode_delay 31 failed"])
def test_missing_or_garbled_sweep_fails(text):
    with pytest.raises(waveform.WaveformError):
        waveform.read_sweep(text)


def current_text(currents):
    return "\n".join(f"code_current {code} {current}" for code, current in enumerate(currents))


def test_known_current_steps():
    # 48 base units of 0.625 uA, and one unit more a code
    currents = [(48 + code) * 0.625 for code in range(32)]
    figures = waveform.current_step_figures(waveform.read_currents(current_text(currents)))
    assert figures["current_code16_ua"] == pytest.approx(40.0)
    assert figures["min_current_step_ua"] == pytest.approx(0.625)
    assert figures["current_step_ratio"] == pytest.approx(1.0)


def test_double_current_step_is_found_wherever_it_is():
    # one base unit moved to bit 3: the steps into codes 8 and 24 are two units
    for moved in (3, 0):
        currents = [(47 + code + (code >> moved & 1)) * 0.625 for code in range(32)]
        figures = waveform.current_step_figures(currents)
        assert figures["current_step_ratio"] == pytest.approx(2 * 31 / 32, rel=1e-6)
        assert figures["min_current_step_ua"] == pytest.approx(0.0)


def test_falling_current_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.current_step_figures([40.0 - 0.625 * code for code in range(32)])


@pytest.mark.parametrize("text", ["", current_text([40.0] * 31), current_text([40.0] * 31) + "\ncode_current 31 x",
                                  current_text([-1.0] + [40.0] * 31)])
def test_missing_or_garbled_currents_fail(text):
    with pytest.raises(waveform.WaveformError):
        waveform.read_currents(text)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "pulse_train.dat"
    path.write_text("time v(out)\n0 0\n1e-9 x\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(str(path), ["time", "v(out)"])
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(str(tmp_path / "absent.dat"), ["time"])


def inversion_text(margins, halts):
    lines = []
    for code, margin, halt in zip((0, 31), margins, halts):
        lines += [f"margin_mv_code{code} = {margin}", f"halt_mv_code{code} = {halt}", f"ramp_min_v_code{code} = 0.7"]
    return "\n".join(lines)


def test_inversion_takes_the_worst_code_in_either_order():
    for margins, halts in (((75.2, 120.0), (90.0, 145.0)), ((120.0, 75.2), (145.0, 90.0))):
        figures = waveform.inversion_figures(inversion_text(margins, halts))
        assert figures == {"margin_mv": 75.2, "halt_mv": 145.0}


def test_negative_margin_is_kept():
    assert waveform.inversion_figures(inversion_text((-2.7, 40.0), (176.0, 130.0)))["margin_mv"] == -2.7


@pytest.mark.parametrize("text", ["", "margin_mv_code0 = 75\nhalt_mv_code0 = 90",
                                  inversion_text((75, 80), (90, 95)).replace("= 80", "= failed"),
                                  inversion_text((75, 80), (90, 95)) + "\nmargin_mv_code31 = 81"])
def test_missing_or_garbled_inversion_fails(text):
    with pytest.raises(waveform.WaveformError):
        waveform.inversion_figures(text)


def test_held_trigger_that_never_falls_fails():
    time, trig, out, supply = train([5e-9] * 9)
    trig[time > 290e-9] = VDD
    with pytest.raises(waveform.WaveformError):
        waveform.pulse_train_figures(time, trig, out, supply, VDD, periodic=8)


def hold_record(held_ua, rest_ua):
    time, trig, out, supply = train([5e-9] * 9)
    supply = numpy.where(time < 302e-9, -held_ua * 1e-6, -rest_ua * 1e-6)
    ramp = numpy.full_like(time, VDD)
    ramp[(time > 230e-9) & (time < 231e-9)] = 1.7
    trip = numpy.zeros_like(time)
    trip[(time > 260e-9) & (time < 261e-9)] = 0.1
    return time, trig, out, supply, ramp, trip


def test_known_hold_figures():
    figures = waveform.hold_figures(*hold_record(80.0, 39.0), VDD)
    assert figures["held_idd_ua"] == pytest.approx(80.0, rel=1e-6)
    assert figures["rest_idd_ua"] == pytest.approx(39.0, rel=1e-6)
    assert figures["hold_excess_ua"] == pytest.approx(41.0, rel=1e-6)
    assert figures["held_ramp_min_v"] == pytest.approx(1.7)
    assert figures["held_trip_max_v"] == pytest.approx(0.1)


def test_hold_excess_keeps_its_sign():
    assert waveform.hold_figures(*hold_record(39.0, 80.0), VDD)["hold_excess_ua"] == pytest.approx(-41.0, rel=1e-6)


def test_hold_without_output_edge_fails():
    time, trig, out, supply, ramp, trip = hold_record(80.0, 39.0)
    out[time > 165e-9] = 0
    with pytest.raises(waveform.WaveformError):
        waveform.hold_figures(time, trig, out, supply, ramp, trip, VDD)


def trigger_record(events, end):
    """TRIG and OUT for (rise, width, delay) events; a delay of None gives no output edge."""
    time = numpy.arange(0, end, STEP)
    trig = numpy.zeros_like(time)
    out = numpy.zeros_like(time)
    for rise, width, delay in events:
        trig += edge(time, rise) - edge(time, rise + width)
        if delay is not None:
            out += edge(time, rise + delay) - edge(time, rise + width + 0.2e-9)
    return time, trig * VDD, out * VDD


def recovery_record(rested, errors_ps):
    """Pairs of a full trigger, a low phase of 3, 2, 1 and 0.5 ns, a test trigger and 30 ns of rest."""
    events, start = [], 5e-9
    for low, error in zip((3e-9, 2e-9, 1e-9, 0.5e-9), errors_ps):
        events.append((start, 10e-9, rested))
        delay = None if error is None else rested + error * 1e-12
        events.append((start + 10e-9 + low, 10e-9, delay))
        start += 50e-9 + low
    return trigger_record(events, start)


def test_known_recovery():
    # rested 5.0 and 4.0 ns: a quarter of the mean step is 8.06 ps, so 12 ps fails where half a step would pass
    records = {0: recovery_record(5.0e-9, [2, 5, 12, 3]), 31: recovery_record(4.0e-9, [1, 2, 3, 4])}
    figures = waveform.recovery_figures(records, VDD)
    assert figures["quarter_step_ps"] == pytest.approx(1000 / 31 / 4, rel=1e-3)
    assert figures["low_min_ns_code0"] == pytest.approx(2.0, abs=0.02)
    assert figures["low_min_ns_code31"] == pytest.approx(0.5, abs=0.02)
    assert figures["low_min_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["error_ps_code0_low1p0"] == pytest.approx(12, abs=0.5)


def test_recovery_takes_the_worse_code_in_either_order_and_either_sign():
    for slow_code, fast_code in ((0, 31), (31, 0)):
        delays = {0: 5.0e-9, 31: 4.0e-9}
        records = {slow_code: recovery_record(delays[slow_code], [2, -12, 3, 3]),
                   fast_code: recovery_record(delays[fast_code], [1, 1, 1, 1])}
        assert waveform.recovery_figures(records, VDD)["low_min_ns"] == pytest.approx(3.0, abs=0.02)


def test_recovery_without_output_edge_fails_that_low_time():
    records = {0: recovery_record(5.0e-9, [1, 1, 1, None]), 31: recovery_record(4.0e-9, [1, 1, 1, 1])}
    assert waveform.recovery_figures(records, VDD)["low_min_ns_code0"] == pytest.approx(1.0, abs=0.02)


def test_recovery_needs_both_codes():
    with pytest.raises(waveform.WaveformError):
        waveform.recovery_figures({0: recovery_record(5.0e-9, [1, 1, 1, 1])}, VDD)


def train_record(delays, start=20e-9, event_at=None):
    """50 MHz triggers with the given delays, and an event line stepping at event_at."""
    events = [(start + 20e-9 * k, 9.9e-9, delay) for k, delay in enumerate(delays)]
    time, trig, out = trigger_record(events, start + 20e-9 * len(delays))
    if event_at is None:
        return time, trig, out
    return time, trig, out, edge(time, event_at) * VDD


def settle_records(after_8_24):
    steady = {16: train_record([5.0e-9] * 10), 24: train_record([4.5e-9] * 10)}
    wake = train_record([None] * 4 + [5.0e-9 + 0.03e-9] + [5.0e-9] * 20, event_at=95e-9)
    write_15_16 = train_record([5.06e-9] * 4 + [5.0e-9] * 21, event_at=95e-9)
    write_8_24 = train_record([5.3e-9] * 4 + [4.5e-9 + error * 1e-12 for error in after_8_24], event_at=95e-9)
    return steady, wake, {(15, 16): write_15_16, (8, 24): write_8_24}


def test_known_settle():
    # step 8 to 24 is 50 ps, a quarter 12.5 ps: 13 ps at the sixth trigger after the write is still out
    steady, wake, writes = settle_records([100, 50, 20, 10, 5, 13, 3, 2] + [0] * 13)
    figures = waveform.settle_figures(steady, wake, writes, VDD)
    assert figures["step_ps_8_24"] == pytest.approx(50, abs=0.5)
    assert figures["settle_ns_8_24"] == pytest.approx(100 + 6 * 20 + 0.05 - 95, abs=0.1)
    assert figures["settle_ns_15_16"] == pytest.approx(5.05, abs=0.1)
    # the first enabled trigger is 30 ps off against a 15 ps tolerance
    assert figures["wake_ns"] == pytest.approx(25.05, abs=0.1)
    assert figures["settle_ns"] == figures["settle_ns_8_24"]


def test_settle_counts_an_early_delay_as_a_late_one():
    steady, wake, writes = settle_records([-100, -50, -20, -10, -5, -13, -3, -2] + [0] * 13)
    assert waveform.settle_figures(steady, wake, writes, VDD)["settle_ns_8_24"] == pytest.approx(125.05, abs=0.1)


def test_unsettled_record_fails():
    steady, wake, writes = settle_records([0] * 20 + [40])
    with pytest.raises(waveform.WaveformError):
        waveform.settle_figures(steady, wake, writes, VDD)


def test_settle_without_write_edge_fails():
    steady, wake, writes = settle_records([0] * 21)
    time, trig, out, trim4 = writes[(8, 24)]
    writes[(8, 24)] = (time, trig, out, numpy.zeros_like(time))
    with pytest.raises(waveform.WaveformError):
        waveform.settle_figures(steady, wake, writes, VDD)


def droop_record(delay, supply_step=0.0, ground_step=0.0, step_at=4e-9):
    """TRIG at 2.05 ns, a rail step halfway at step_at + 50 ps, OUT at the middle of the macro's rails after delay."""
    time = numpy.arange(0, 12e-9, STEP)
    supply = VDD + supply_step * edge(time, step_at)
    ground = ground_step * edge(time, step_at)
    out = ground if delay is None else ground + (supply - ground) * edge(time, 2.0e-9 + delay)
    return time, edge(time, 2e-9) * VDD, out, supply, ground


def droop_records(clean=5.0e-9, vdd_dip=5.10e-9, vdd_rise=4.95e-9, vss_rise=5.08e-9, vss_dip=4.97e-9):
    return {"clean": droop_record(clean), "vdd_dip": droop_record(vdd_dip, supply_step=-0.05),
            "vdd_rise": droop_record(vdd_rise, supply_step=0.05), "vss_rise": droop_record(vss_rise, ground_step=0.05),
            "vss_dip": droop_record(vss_dip, ground_step=-0.05)}


def test_known_droop():
    figures = waveform.droop_figures(droop_records(), VDD)
    assert figures["delay_ns"] == pytest.approx(5.0, abs=1e-4)
    assert figures["step_at_ns"] == pytest.approx(2.0, abs=1e-4)
    assert figures["vdd_dip_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vdd_rise_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["droop_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vss_rise_pct"] == pytest.approx(1.6, abs=1e-3)
    assert figures["vss_dip_pct"] == pytest.approx(-0.6, abs=1e-3)
    assert figures["ground_pct"] == pytest.approx(1.6, abs=1e-3)


def test_droop_takes_the_larger_change_in_either_order_and_either_sign():
    records = droop_records(vdd_dip=5.05e-9, vdd_rise=4.85e-9, vss_rise=5.01e-9, vss_dip=4.90e-9)
    figures = waveform.droop_figures(records, VDD)
    assert figures["droop_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["ground_pct"] == pytest.approx(2.0, abs=1e-3)
    records = droop_records(vdd_dip=5.15e-9, vdd_rise=4.90e-9, vss_rise=5.12e-9, vss_dip=4.99e-9)
    figures = waveform.droop_figures(records, VDD)
    assert figures["droop_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["ground_pct"] == pytest.approx(2.4, abs=1e-3)


def test_droop_without_output_edge_fails():
    records = droop_records()
    records["vdd_dip"] = droop_record(None, supply_step=-0.05)
    with pytest.raises(waveform.WaveformError):
        waveform.droop_figures(records, VDD)


def test_droop_step_after_the_output_edge_fails():
    records = droop_records()
    records["vss_rise"] = droop_record(5.08e-9, ground_step=0.05, step_at=8e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.droop_figures(records, VDD)


def write_droop_records(folder, records):
    for name, signals in records.items():
        numpy.savetxt(folder / f"droop_{name}", numpy.column_stack(signals), header="time v(trig) v(out) v(vdd) v(vss)",
                      comments="")


def test_droop_main_reads_the_records(tmp_path, monkeypatch, capsys):
    write_droop_records(tmp_path, droop_records())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.main(["droop"]) == 0
    assert "droop_pct = 2" in capsys.readouterr().out.splitlines()


def test_droop_main_fails_on_a_missing_record(tmp_path, monkeypatch):
    records = droop_records()
    del records["vss_dip"]
    write_droop_records(tmp_path, records)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.main(["droop"]) != 0
