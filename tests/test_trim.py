import math

import pytest

from delaygen import trim

# 0.65 ns fixed plus 180 fF x 0.9 V over (50 + code) x 0.625 uA
A_NS, B_NS = 0.65, 259.2


def curve(code):
    return A_NS + B_NS / (50 + code)


def test_known_curve_trims_to_code_10():
    code, a, b = trim.trim(curve)
    assert code == 10
    assert a == pytest.approx(A_NS, abs=1e-9)
    assert b == pytest.approx(B_NS, rel=1e-9)


def test_slower_part_takes_a_higher_code():
    code, _, _ = trim.trim(lambda c: A_NS + 2 * B_NS / (50 + c), target=trim.TARGET_NS)
    assert code == 31
    # 1.2 x slower ramp: 4.970 ns at code 22 against 5.031 ns at code 21
    code, _, _ = trim.trim(lambda c: A_NS + 1.2 * B_NS / (50 + c))
    assert code == 22


def test_fit_is_independent_of_point_order():
    points = [(8, curve(8)), (24, curve(24))]
    assert trim.fit(points) == pytest.approx(trim.fit(points[::-1]))


def test_nearest_code_in_both_directions():
    # target just above the midpoint of codes 11 and 12, then just below it
    middle = (curve(11) + curve(12)) / 2
    assert trim.choose_code(A_NS, B_NS, middle + 1e-6) == 11
    assert trim.choose_code(A_NS, B_NS, middle - 1e-6) == 12


def test_pinned_codes_at_the_ends():
    assert trim.choose_code(A_NS, B_NS, 1.0) == 31
    assert trim.choose_code(A_NS, B_NS, 9.0) == 0


def test_rising_delay_is_refused():
    with pytest.raises(trim.TrimError):
        trim.trim(lambda c: A_NS + B_NS / (80 - c))


@pytest.mark.parametrize("bad", [None, "", "4.8ns", float("nan"), math.inf, -4.9, 0.0])
def test_missing_or_garbled_delay_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.trim(lambda c: bad if c == 24 else curve(c))


def test_command_line(capsys):
    assert trim.main([str(curve(8)), str(curve(24))]) == 0
    assert "code = 10" in capsys.readouterr().out
    assert trim.main(["5.3", "garbled"]) == 1
