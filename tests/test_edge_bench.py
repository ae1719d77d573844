"""The trigger edge bench's arithmetic, and the bench on a stand-in whose edge term is known."""
import math
import os

import pytest

from benches import edge_bench, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = ".temp 27\n.param vdd=1.8\n"

# OUT follows TRIG through the line of tests/cases/fake_delay_generator.spice, but crosses
# half VDD where the delayed TRIG crosses V_th + 0.2 V. V_th is VDD/2 at 27 C and moves with
# the temperature coefficient of RUPPER, so the edge term moves with both supply and
# temperature. OUT is a shifted copy of the delayed TRIG, so the bench's step reads it exactly.
MACRO = """* stand-in macro with a threshold above half VDD
.subckt delay_generator TRIG EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF OUT VDD VSS
RUPPER VDD th 10k tc1=2m
RLOWER th VSS 10k
EIN near VSS TRIG VSS 1
TLINE near VSS far VSS Z0=100 TD={5n - 50p*code}
RFAR far VSS 100
BOUT OUT VSS V=V(far) - V(th) - 0.2 + V(VDD)/2
.ends delay_generator
"""


def threshold_share(vdd, temp):
    return 1 / (2 + 2e-3 * (temp - 27)) + 0.2 / vdd


def known_delay_ns(edge_ps, vdd=1.8, temp=27):
    """The line's 4.2 ns at code 16, plus the ramp's time from half VDD to the threshold."""
    return 4.2 + (threshold_share(vdd, temp) - 0.5) * edge_ps * 1e-3


def known_term_ps(vdd, temp):
    return (known_delay_ns(300, vdd, temp) - known_delay_ns(100, vdd, temp)) * 1000


# arithmetic

def test_edge_changes_known_answer():
    delays = {100: 5.0, 300: 5.04, 1000: 5.13}
    changes = edge_bench.edge_changes_pct(delays)
    assert changes == pytest.approx({300: 0.8, 1000: 2.6}, abs=1e-9)


def test_edge_change_sign_follows_the_slower_delay():
    assert edge_bench.edge_changes_pct({100: 5.0, 500: 4.95})[500] == pytest.approx(-1.0, abs=1e-9)


def test_edge_term_is_the_slow_edge_less_the_fast_edge():
    assert edge_bench.edge_term_ps({100: 4.87, 300: 4.91}) == pytest.approx(40.0, abs=1e-6)
    assert edge_bench.edge_term_ps({100: 4.91, 300: 4.87}) == pytest.approx(-40.0, abs=1e-6)


def grid(values):
    """Terms by condition, from values in the order of CONDITIONS."""
    return dict(zip(edge_bench.CONDITIONS, values))


def test_term_moves_known_answer():
    # nominal 40 ps, extremes 34 and 48 ps
    values = [44, 40, 48, 38, 40, 42, 34, 36, 39]
    assert edge_bench.term_moves(grid(values)) == pytest.approx((-6, 8, 8), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_term_moves_picks_the_largest_magnitude_in_either_order(order):
    low_larger = [31, 40, 45, 40, 40, 40, 40, 40, 40]
    high_larger = [35, 40, 49, 40, 40, 40, 40, 40, 40]
    for values, expected in ((low_larger, (-9, 5, 9)), (high_larger, (-5, 9, 9))):
        terms = dict(list(grid(values).items())[::order])
        assert edge_bench.term_moves(terms) == pytest.approx(expected, abs=1e-9)


def test_missing_reference_delay_fails():
    with pytest.raises(edge_bench.EdgeError):
        edge_bench.edge_changes_pct({300: 5.04, 500: 5.07})
    with pytest.raises(edge_bench.EdgeError):
        edge_bench.edge_term_ps({100: 5.0})


@pytest.mark.parametrize("garbled", [None, "5.04", float("nan"), math.inf, True, -5.04])
def test_garbled_delay_fails(garbled):
    with pytest.raises(edge_bench.EdgeError):
        edge_bench.edge_changes_pct({100: 5.0, 300: garbled})
    with pytest.raises(edge_bench.EdgeError):
        edge_bench.edge_term_ps({100: 5.0, 300: garbled})


def test_missing_condition_fails():
    terms = grid([40] * 9)
    del terms["1.98", "85"]
    with pytest.raises(edge_bench.EdgeError):
        edge_bench.term_moves(terms)


def test_garbled_term_fails():
    terms = grid([40] * 9)
    terms["1.62", "-40"] = "44"
    with pytest.raises(edge_bench.EdgeError):
        edge_bench.term_moves(terms)


def test_edge_template_sets_the_edge_and_the_step():
    with open(os.path.join(ROOT, "benches/delay.sp")) as handle:
        template = edge_bench.edge_template(handle.read())
    assert ".param edge=100p\nVTRIG trig_src 0 pulse(0 {vdd} 2n {edge} " in template
    assert "\ntran 10p 15n\n" in template


def test_edge_template_needs_the_trigger_pulse_and_one_transient():
    with pytest.raises(ngspice.SimulationError):
        edge_bench.edge_template("* delay\n.param code=16\nVTRIG trig_src 0 1.8\ntran 30p 15n\n")
    with pytest.raises(ngspice.SimulationError):
        edge_bench.edge_template("* delay\nVTRIG trig_src 0 pulse(0 {vdd} 2n 100p 100p 12n 30n)\n")


# the bench on the stand-in

@pytest.fixture
def edge_run(command_root):
    """A project root with the stand-in as the macro."""
    return command_root(("benches/delay.sp", "benches/fixture.spice"), MACRO, HEADER,
                        top="* the top comes with signoff's netlist\n")


def test_edge_bench_on_the_stand_in(edge_run, capsys):
    assert edge_bench.main() == 0
    conditions = {edge_bench.condition_name(vdd, temp): (float(vdd), float(temp))
                  for vdd, temp in edge_bench.CONDITIONS}
    names = ([f"delay_{edge}ps_ns" for edge in edge_bench.EDGES_PS]
             + [f"edge_{edge}ps_pct" for edge in edge_bench.EDGES_PS[1:]]
             + [f"term_{name}_ps" for name in conditions]
             + ["term_300ps_ps", "term_move_min_ps", "term_move_max_ps", "term_move_ps"])
    figures = ngspice.read_figures(capsys.readouterr().out, names)

    for edge in edge_bench.EDGES_PS:
        assert figures[f"delay_{edge}ps_ns"] == pytest.approx(known_delay_ns(edge), abs=2e-4)
    # 1 ns edges add 100 ps to 4.22 ns, about 2.4 %
    change = (known_delay_ns(1000) / known_delay_ns(100) - 1) * 100
    assert figures["edge_1000ps_pct"] == pytest.approx(change, abs=0.005)

    terms = {name: known_term_ps(*condition) for name, condition in conditions.items()}
    for name, term in terms.items():
        assert figures[f"term_{name}_ps"] == pytest.approx(term, abs=0.1)
    nominal = known_term_ps(1.8, 27)
    assert figures["term_300ps_ps"] == pytest.approx(nominal, abs=0.1)
    # lowest at 1.98 V and 85 C, highest at 1.62 V and -40 C
    assert figures["term_move_min_ps"] == pytest.approx(terms["1v98_85c"] - nominal, abs=0.1)
    assert figures["term_move_max_ps"] == pytest.approx(terms["1v62_m40c"] - nominal, abs=0.1)
    assert figures["term_move_ps"] == pytest.approx(terms["1v62_m40c"] - nominal, abs=0.1)

    log = (edge_run / "edge_extremes.log").read_text()
    temps = [float(temp) for temp in edge_bench.trim_bench.ANALYSIS_TEMP.findall(log)]
    assert sorted(set(temps)) == [-40, 85] and len(temps) == 12


def test_edge_bench_fails_when_the_simulation_fails(edge_run):
    (edge_run / "cells.spice").write_text("* empty\n")
    assert edge_bench.main() == 1
