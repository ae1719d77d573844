import pytest

from delaygen import ngspice

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
delay_ns = 4.87125
code = 12
"""


def test_reads_named_figures():
    assert ngspice.read_figures(LOG, ["delay_ns", "code"]) == {"delay_ns": 4.87125, "code": 12.0}


@pytest.mark.parametrize("text", ["", "delay_ns = failed", "delay_ns = nan", "delay_ns=", "delay_ns_x = 4.8"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_figures(text, ["delay_ns"])


def test_failed_deck_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nR1 a 0 1k\nX1 a b missing_subckt\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(str(deck), str(tmp_path / "bad.log"))
