"""The mismatch model's pieces, on block samples and a model table with known answers."""
import pytest

from delaygen import mismatch_model

# a model whose delay is 1 ns plus 160 fC over I(code) = (48 + code) x 0.625 uA
NOMINAL = dict(vtrip=0.9, c_trip=200e-15,
               current=[(48 + code) * 0.625e-6 for code in range(32)],
               charge=[160e-15] * 32)
NOMINAL["delay"] = [1e-9 + 160e-15 / current for current in NOMINAL["current"]]
MEAN = [0.9, 30e-6, 0.625e-6, 1.25e-6, 2.5e-6, 5e-6, 10e-6]


def test_current_at_code_adds_the_bits_that_are_set():
    assert mismatch_model.current_at_code(30e-6, [1e-6, 2e-6, 4e-6, 8e-6, 16e-6], 0b10101) == pytest.approx(51e-6)
    assert mismatch_model.current_at_code(30e-6, [1e-6, 2e-6, 4e-6, 8e-6, 16e-6], 0) == pytest.approx(30e-6)


def test_the_mean_draw_leaves_the_model_as_it_is():
    assert mismatch_model.moved_delays(NOMINAL, MEAN, MEAN) == pytest.approx(NOMINAL["delay"])


def test_a_weaker_base_and_a_lower_trip_point_lengthen_the_delay():
    weak = list(MEAN)
    weak[1] -= 3e-6
    moved = mismatch_model.moved_delays(NOMINAL, MEAN, weak)
    assert moved[0] == pytest.approx(1e-9 + 160e-15 / 27e-6)
    low = list(MEAN)
    low[0] -= 0.01
    moved = mismatch_model.moved_delays(NOMINAL, MEAN, low)
    assert moved[16] == pytest.approx(NOMINAL["delay"][16] + 2e-15 / 40e-6)
    high = list(MEAN)
    high[0] += 0.01
    assert mismatch_model.moved_delays(NOMINAL, MEAN, high)[16] < NOMINAL["delay"][16]


def test_trimmed_picks_the_code_nearest_five_nanoseconds():
    # 1 ns + 160 fC / ((48 + code) x 0.625 uA) is 5.0 ns at code 16
    code, delay = mismatch_model.trimmed(NOMINAL["delay"])
    assert code == 16
    assert delay == pytest.approx(5.0)


def test_summary_without_mismatch_spread_lands_on_the_nominal_trim():
    samples = [[0.9 + 1e-6 * ((k * 7) % 5 - 2), 30e-6 + 1e-12 * ((k * 3) % 7 - 3)]
               + [step * (1 + 1e-9 * ((k + bit) % 3 - 1)) for bit, step in enumerate(MEAN[2:])] for k in range(20)]
    result = mismatch_model.summary(NOMINAL, samples, draws=200)
    assert result["trimmed_mean_ns"] == pytest.approx(5.0, abs=1e-3)
    assert result["code_min"] == result["code_max"] == 16
    assert result["outside"] == 0


def test_too_few_samples_or_a_garbled_one_fail():
    with pytest.raises(mismatch_model.MismatchError):
        mismatch_model.summary(NOMINAL, [MEAN] * 5, draws=10)
    text = "vtrip_v = 0.9\ncurrent_0 = 3e-05\n" + "".join(f"current_bit{bit} = 3.1e-05\n" for bit in range(4))
    with pytest.raises(mismatch_model.MismatchError):
        mismatch_model.read_sample(text)
    assert mismatch_model.read_sample(text + "current_bit4 = 4e-05\n")[-1] == pytest.approx(10e-6)
