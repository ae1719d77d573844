import pytest

from delaygen import figures

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
delay_ns = 4.87125
code = 12
delay_ns = 4.90250
"""


def test_reads_the_last_value_of_each_name():
    assert figures.read_figures(LOG, ["delay_ns", "code"]) == {"delay_ns": 4.9025, "code": 12.0}


@pytest.mark.parametrize("text", ["", "delay_ns = failed", "delay_ns = inf", "delay_ns=", "delay_ns_x = 4.8"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(figures.FigureError):
        figures.read_figures(text, ["delay_ns"])
