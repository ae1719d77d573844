import pytest

from benches import ngspice

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
delay_ns = 4.87125
code = 12
"""


def test_reads_named_figures():
    assert ngspice.read_figures(LOG, ["delay_ns", "code"]) == {"delay_ns": 4.87125, "code": 12.0}


def test_a_missing_or_garbled_figure_is_a_simulation_error():
    for text in ("", "delay_ns = nan"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.read_figures(text, ["delay_ns"])


def test_failed_deck_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nR1 a 0 1k\nX1 a b missing_subckt\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(str(deck), str(tmp_path / "bad.log"))


DIVIDER = "* divider\nV1 a 0 {vin}\nR1 a b 1k\nR2 b 0 3k\n.param vin=2\n.end\n"


def test_session_keeps_one_deck_across_commands(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with ngspice.Session(str(deck), str(tmp_path / "divider.log"), cwd=str(tmp_path)) as session:
        first = session.command(["op", 'echo "vb = $&v(b)"', "destroy all"])
        second = session.command(["alterparam vin=4", "reset", "op", 'echo "vb = $&v(b)"'])
    assert ngspice.read_figures(first, ["vb"])["vb"] == pytest.approx(1.5)
    assert ngspice.read_figures(second, ["vb"])["vb"] == pytest.approx(3.0)


def test_session_error_fails(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with ngspice.Session(str(deck), str(tmp_path / "divider.log"), cwd=str(tmp_path)) as session:
        with pytest.raises(ngspice.SimulationError):
            session.command(["op", "let x = v(nonode)"])


def test_session_on_a_broken_deck_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nR1 a 0 1k\nX1 a b missing_subckt\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        with ngspice.Session(str(deck), str(tmp_path / "bad.log"), cwd=str(tmp_path)) as session:
            session.command(["op"])


@pytest.mark.parametrize("line", ["Error: no such vector", "Fatal error: matrix is singular",
                                  "doAnalyses: TRAN:  Timestep too small; time = 2e-09",
                                  "tran simulation(s) aborted"])
def test_error_lines_fail(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_errors(f"ngspice 3 -> tran 20p 15n\n{line}\n", "run.log")
