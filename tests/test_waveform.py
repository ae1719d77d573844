import numpy
import pytest

from delaygen import waveform

VDD = 1.8
STEP = 10e-12


def edge(time, at, rise=100e-12):
    return numpy.clip((time - at) / rise, 0, 1)


def train(delays, extra_edge=None, supply_ua=85.0):
    """Eight 50 MHz triggers and a held one; OUT follows each rise by its delay."""
    time = numpy.arange(0, 400e-9, STEP)
    trig = numpy.zeros_like(time)
    out = numpy.zeros_like(time)
    rises = [5e-9 + 20e-9 * k for k in range(9)]
    for k, rise in enumerate(rises):
        fall = rise + 10e-9 if k < 8 else time[-1] + 1
        trig += edge(time, rise) - edge(time, fall)
        out += edge(time, rise + delays[k]) - edge(time, fall + 0.5e-9)
    if extra_edge is not None:
        out -= edge(time, extra_edge - 50e-9) - edge(time, extra_edge)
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
    figures = waveform.pulse_train_figures(*train([5e-9] * 9, extra_edge=300e-9), VDD, periodic=8)
    assert figures["pulse_errors"] == 1


def test_missing_output_pulse_is_an_error():
    time, trig, out, supply = train([5e-9] * 9)
    out[(time > 60e-9) & (time < 80e-9)] = 0
    figures = waveform.pulse_train_figures(time, trig, out, supply, VDD, periodic=8)
    assert figures["pulse_errors"] == 1


def test_supply_sign_and_scale():
    figures = waveform.pulse_train_figures(*train([5e-9] * 9, supply_ua=40.0), VDD, periodic=8)
    assert figures["idd_ua"] == pytest.approx(40.0, rel=1e-6)


def test_wrong_trigger_count_fails():
    time, trig, out, supply = train([5e-9] * 9)
    trig[time > 150e-9] = 0
    with pytest.raises(waveform.WaveformError):
        waveform.pulse_train_figures(time, trig, out, supply, VDD, periodic=8)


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
