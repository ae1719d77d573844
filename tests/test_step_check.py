import importlib.util
import math
import os

import pytest

from benches import noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("step_check", os.path.join(ROOT, "scripts", "step_check.py"))
step_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_check)

DECK = """* bench
.control
set num_threads=1
dc VRAMP 0 2 0.5m
meas dc vtrip_v when v(trip)=0.9 cross=1
foreach step 0 31
  tran 20p 15n
  meas tran td trig v(trig) val=0.9 rise=1 targ v(out) val=0.9 rise=1
end
* tran 20p stays a comment
.tran 50p 1.665u
.endc
"""


def run(**figures):
    return {"tt": {name: list(values) if isinstance(values, tuple) else [values] for name, values in figures.items()}}


def check(reference, chosen):
    return step_check.compare(run(**reference), run(**chosen))


def passes(reference, chosen):
    rows, problems = check(reference, chosen)
    assert not problems
    return all(row[5] for row in rows)


# step rewriting

def test_rewrites_every_step_and_nothing_else():
    text = step_check.with_steps(DECK, tran="100p", dc="10m")
    assert "dc VRAMP 0 2 10m\n" in text
    assert "  tran 100p 15n\n" in text
    assert ".tran 100p 1.665u\n" in text
    assert "* tran 20p stays a comment" in text
    assert "meas tran td trig" in text and "meas dc vtrip_v" in text
    assert step_check.steps_of(text) == [("dc", "10m"), ("tran", "100p"), ("tran", "100p")]


def test_reference_steps():
    assert step_check.steps_of(step_check.with_steps(DECK)) == [("dc", "0.5m"), ("tran", "10p"), ("tran", "10p")]


# tolerance

def test_relative_rule_beats_the_floor_for_long_times():
    assert step_check.tolerance("delay_ns", 5.27) == pytest.approx(5.27e-3)
    assert step_check.tolerance("td", 5.27e-9) == pytest.approx(5.27e-12)
    assert step_check.tolerance("probe_16_ns", 5.0) == pytest.approx(5e-3)


def test_floor_beats_the_relative_rule_for_short_times():
    assert step_check.tolerance("delay_spread_ps", 12.0) == pytest.approx(0.5)
    assert step_check.tolerance("cross_to_dis_ps_code31", 80.0) == pytest.approx(0.5)
    assert step_check.tolerance("low_min_ns", 0.5) == pytest.approx(5e-4)
    assert step_check.tolerance("t_cross", 1e-10) == pytest.approx(0.5e-12)
    assert step_check.tolerance("error_ps_code0_low3p0", 1.26) == pytest.approx(0.5)


def test_other_figures_are_relative_only():
    assert step_check.tolerance("vtrip_v", 0.94) == pytest.approx(0.94e-3)
    assert step_check.tolerance("halt_mv_code0", -20.0) == pytest.approx(0.02)
    assert step_check.tolerance("code", 16) == 0


# comparison

def test_within_tolerance_passes():
    assert passes({"delay_ns": 5.26995}, {"delay_ns": 5.27183})
    assert passes({"delay_spread_ps": 3.0}, {"delay_spread_ps": 3.4})


@pytest.mark.parametrize("chosen", [2 * 5.26995, 5.26995 / 2, -5.26995, 5.28473])
def test_factor_sign_or_drift_fails(chosen):
    assert not passes({"delay_ns": 5.26995}, {"delay_ns": chosen})


@pytest.mark.parametrize("first, second", [(5.270, 5.276), (5.276, 5.270), (3.0, 3.6), (3.6, 3.0)])
def test_unequal_values_fail_in_either_order(first, second):
    name = "delay_ns" if first > 4 else "delay_spread_ps"
    assert not passes({name: first}, {name: second})


def test_counts_must_be_equal():
    assert passes({"code": 16, "pulse_errors": 0}, {"code": 16, "pulse_errors": 0})
    assert not passes({"code": 16}, {"code": 17})
    assert not passes({"pulse_errors": 0}, {"pulse_errors": 1})


def test_difference_judged_against_its_parts():
    reference = {"held_idd_ua": 85.0, "rest_idd_ua": 84.9, "hold_excess_ua": 0.1}
    assert passes(reference, dict(reference, hold_excess_ua=0.17))
    assert not passes(reference, dict(reference, hold_excess_ua=0.2))
    assert not passes(reference, dict(reference, hold_excess_ua=-0.1))


def test_parked_trip_judged_against_the_parked_ramp():
    reference = {"held_ramp_min_v": 1.8, "held_trip_max_v": 9e-6}
    assert passes(reference, dict(reference, held_trip_max_v=8e-5))
    assert not passes(reference, dict(reference, held_trip_max_v=2e-3))


def test_window_move_judged_against_its_limit():
    # the bench fails a move of 0.1 %, so the move is held to 1e-4 points, at any code
    assert passes({"window_moves_pct": 8.88e-6}, {"window_moves_pct": 8.87e-6})
    assert passes({"window_moves_code16_pct": 8.88e-6}, {"window_moves_code16_pct": 9.5e-5})
    assert not passes({"window_moves_pct": 8.88e-6}, {"window_moves_pct": 2e-4})
    assert not passes({"window_moves_code16_pct": 2e-4}, {"window_moves_code16_pct": 8.88e-6})
    assert not passes({"window_moves_pct": 8.88e-6}, {"window_moves_pct": -2e-4})


def test_window_move_limit_is_the_benchs_own():
    assert step_check.LIMITED["window_moves_pct"] == pytest.approx(noise.SETTLED * 100, rel=1e-12)


def test_difference_without_its_parts_is_a_problem():
    _, problems = check({"hold_excess_ua": 0.1}, {"hold_excess_ua": 0.1})
    assert problems


def test_every_printed_value_is_compared():
    rows, problems = check({"t_start": (2.05e-9, 2.05e-9)}, {"t_start": (2.05e-9, 2.06e-9)})
    assert not problems
    assert [row[5] for row in rows] == [True, False]


@pytest.mark.parametrize("reference, chosen", [
    ({"delay_ns": 5.27}, {}),
    ({}, {"delay_ns": 5.27}),
    ({"t_start": (2e-9, 2e-9)}, {"t_start": 2e-9}),
])
def test_missing_figure_is_a_problem(reference, chosen):
    _, problems = check(dict(reference, code=1), dict(chosen, code=1))
    assert problems


def test_missing_run_is_a_problem():
    _, problems = step_check.compare(run(code=1), {"slow": {"code": [1]}})
    assert len(problems) == 2


# logs

def test_reads_meas_and_echo_lines():
    text = "Doing analysis at TEMP = 27.000000\ntd                  =  3.269950e-09 targ=  5.3e-09 trig=  2.05e-09\n" \
           "delay_ns = 3.26995\nNo. of Data Rows : 1501\n"
    assert step_check.read_figures(text, "run") == {"td": [3.26995e-9], "delay_ns": [3.26995]}


def test_nan_must_stand_in_both_runs():
    assert passes({"error_ps_code0_low0p5": float("nan")}, {"error_ps_code0_low0p5": float("nan")})
    assert not passes({"error_ps_code0_low0p5": float("nan")}, {"error_ps_code0_low0p5": 58.9})
    assert not passes({"error_ps_code0_low0p5": 58.9}, {"error_ps_code0_low0p5": float("nan")})


def test_reads_nan():
    assert math.isnan(step_check.read_figures("error_ps_code0_low0p5 = nan\n", "run")["error_ps_code0_low0p5"][0])


@pytest.mark.parametrize("text", ["td = failed", "delay_ns = inf", "delay_ns =", "delay_ns = 5.2x", "", "nothing here"])
def test_garbled_or_absent_figures_fail(text):
    with pytest.raises(step_check.CheckError):
        step_check.read_figures(text, "run")
