"""The delay model's equations and the model bench's readers, on inputs with known answers."""
import math

import pytest

from benches import model_bench
from delaygen import model

FLAT_200F = [(0.5, 200e-15), (1.0, 200e-15), (1.8, 200e-15)]


def test_charge_of_a_constant_capacitance():
    assert model.charge(FLAT_200F, 0.9, 1.8) == pytest.approx(200e-15 * 0.9)
    assert model.charge(FLAT_200F, 1.8, 0.9) == pytest.approx(-200e-15 * 0.9)


def test_charge_of_a_linear_capacitance_is_exact():
    # C = 100 fF + 50 fF/V * V, so the charge from 1.0 to 1.6 V is 60 fC + 25 fF/V * (1.6^2 - 1.0^2)
    table = [(v / 10, (100 + 50 * v / 10) * 1e-15) for v in range(5, 19)]
    assert model.charge(table, 1.0, 1.6) == pytest.approx(60e-15 + 25e-15 * (1.6 ** 2 - 1.0 ** 2))


def test_charge_fails_outside_its_table_or_on_a_garbled_one():
    with pytest.raises(model.ModelError):
        model.charge(FLAT_200F, 0.2, 1.8)
    with pytest.raises(model.ModelError):
        model.charge([(1.0, 200e-15), (1.8, -1e-15)], 1.0, 1.8)
    with pytest.raises(model.ModelError):
        model.charge([(1.0, 200e-15), (1.0, 210e-15)], 1.0, 1.8)
    with pytest.raises(model.ModelError):
        model.charge([(1.0, 200e-15)], 1.0, 1.8)


def test_ramp_and_iout_charges():
    ramp = FLAT_200F
    node = [(v, c + 50e-15) for v, c in FLAT_200F]
    iout = [(0.5, 40e-15), (1.8, 40e-15)]
    assert model.ramp_charge(ramp, 1.8, 0.9) == pytest.approx(180e-15)
    # 50 fF following over 0.9 V, and IOUT 0.1 V below its dump level at the start
    assert model.iout_charge(node, ramp, iout, 1.8, 0.9, 1.1, 1.0) == pytest.approx(45e-15 + 4e-15)
    assert model.iout_charge(node, ramp, iout, 1.8, 0.9, 1.0, 1.1) == pytest.approx(45e-15 - 4e-15)


def test_ramp_time_and_delay():
    assert model.ramp_time(160e-15, 10e-15, 40e-6) == pytest.approx(4.25e-9)
    with pytest.raises(model.ModelError):
        model.ramp_time(160e-15, 10e-15, 0.0)
    parts = dict(t_start=0.4e-9, t_lag=0.5e-9, t_latch=0.2e-9, t_shaper=0.1e-9)
    assert model.delay(q_ramp=160e-15, q_iout=10e-15, current=40e-6, **parts) == pytest.approx(5.45e-9)


def test_inverse_sqrt_fit_in_either_order():
    points = [(s, 0.1 + 2.0 / math.sqrt(s)) for s in (1.0, 4.0, 9.0)]
    for ordered in (points, points[::-1]):
        a, b = model.fit_inverse_sqrt(ordered)
        assert a == pytest.approx(0.1) and b == pytest.approx(2.0)
        assert model.inverse_sqrt((a, b), 16.0) == pytest.approx(0.6)
    with pytest.raises(model.ModelError):
        model.fit_inverse_sqrt([(4.0, 1.0), (4.0, 2.0)])


def test_quadratic_through_three_points():
    points = [(0, 0.0), (16, 256.0), (31, 961.0)]
    assert model.quadratic_through(points, 8) == pytest.approx(64.0)
    assert model.quadratic_through(points[::-1], 20) == pytest.approx(400.0)
    with pytest.raises(model.ModelError):
        model.quadratic_through(points[:2], 8)


def test_table_at_code():
    tables = {0: [(1.0, 100e-15), (1.8, 110e-15)], 31: [(1.0, 131e-15), (1.8, 141e-15)]}
    table = model.table_at_code(tables, 10)
    assert [v for v, _ in table] == [1.0, 1.8]
    assert [c for _, c in table] == pytest.approx([110e-15, 120e-15])
    with pytest.raises(model.ModelError):
        model.table_at_code(tables, 32)
    with pytest.raises(model.ModelError):
        model.table_at_code({0: tables[0], 31: [(1.1, 1e-13), (1.8, 1e-13)]}, 10)


def test_start_time():
    # 200 fF from 1.8 to 1.5 V is 60 fC, 1.5 ns at 40 uA, so the start lies 1.5 ns before the mark
    iout = [(0.5, 40e-15), (1.8, 40e-15)]
    start = model.start_time(FLAT_200F, iout, 1.8, 1.1, 1.5, 1.1, 40e-6, 2.0e-9, 3.9e-9)
    assert start == pytest.approx(0.4e-9)
    # IOUT 0.1 V under its dump level has given 4 fC more, so the start moves 0.1 ns earlier
    earlier = model.start_time(FLAT_200F, iout, 1.8, 1.1, 1.5, 1.0, 40e-6, 2.0e-9, 3.9e-9)
    assert earlier == pytest.approx(0.3e-9)


def test_lag_times():
    # 200 fF and 50 fF of CX over 0.9 V at 45 uA reach the trip point 5 ns after t0
    lag, latch, shaper = model.lag_times(FLAT_200F, 50e-15, 1.8, 0.9, 45e-6, 3e-9, 8.6e-9, 8.85e-9, 8.95e-9)
    assert lag == pytest.approx(0.6e-9)
    assert latch == pytest.approx(0.25e-9)
    assert shaper == pytest.approx(0.1e-9)


def test_white_current_noise_integrates_to_s_t_over_2():
    density = 1e-23
    spectrum = [(10 ** (k / 4), density) for k in range(8, 49)]
    variance = model.integrated_charge_noise(spectrum, 4e-9)
    assert variance == pytest.approx(density * 4e-9 / 2, rel=0.03)
    with pytest.raises(model.ModelError):
        model.integrated_charge_noise([(1e3, density), (1e6, float("nan"))], 4e-9)


def test_jitter():
    # 2 fC of charge noise at 40 uA is 50 fs; kT/C of 160 fF at 300 K is 161 uV, 0.805 ps at 0.2 V/ns
    sigma = model.jitter((2e-18) ** 2, 40e-6, 300 - 273.15, 160e-15, 0.2e9)
    kt_c = math.sqrt(model.BOLTZMANN * 300 / 160e-15) / 0.2e9
    assert sigma == pytest.approx(math.sqrt(0.05e-12 ** 2 + kt_c ** 2))
    assert kt_c == pytest.approx(0.805e-12, rel=0.01)


LEVELS_TEXT = "\n".join(
    f"{part}_{code} = {value}" for code in range(32)
    for part, value in (("vdump", 1.08), ("vstart", 1.08), ("current", 3e-5 + code * 6.25e-7), ("vfinal", 0.92)))
CAP_TEXT = "\n".join(["Doing analysis at TEMP = 27.000000"]
                     + [f"cramp = {1.8 - below:.3f} 1.55e-13" for below in (0.0, 0.3, 0.6, 0.9)])


def test_read_levels():
    levels = model_bench.read_levels(LEVELS_TEXT)
    assert levels[16]["current"] == pytest.approx(40e-6)
    assert levels[31]["vfinal"] == 0.92
    with pytest.raises(model_bench.BenchError):
        model_bench.read_levels(LEVELS_TEXT.replace("current_7 =", "current_7x ="))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_levels(LEVELS_TEXT.replace("vdump_3 = 1.08", "vdump_3 = high"))


def test_read_capacitance():
    table = model_bench.read_capacitance(CAP_TEXT, "cramp", 4)
    assert table[0] == (0.9, 1.55e-13) and table[-1] == (1.8, 1.55e-13)
    assert model.charge(table, 0.94, 1.8) == pytest.approx(1.55e-13 * 0.86)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_capacitance(CAP_TEXT, "cramp", 5)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_capacitance(CAP_TEXT.replace("1.200 1.55e-13", "1.200 x"), "cramp", 4)
    with pytest.raises(model.ModelError):
        model_bench.read_capacitance(CAP_TEXT.replace("1.200 1.55e-13", "1.200 -1e-15"), "cramp", 4)


TOP_TEXT = """.subckt delay_generator TRIG EN IREF OUT VDD VSS
Xramp RAMP IOUT VDD VSS ramp_node
Xtrip RAMP TRIP VDD VSS trip_inverter
Xload IOUT TRIP VDD VSS trip_inverter
.ends delay_generator
"""

NETLIST_TEXT = """.subckt ramp_node RAMP IOUT VDD VSS
C0 RAMP VSS 5e-15
C1 IOUT VSS 3e-15
.ends ramp_node
.subckt trip_inverter RAMP TRIP VDD VSS
C0 RAMP TRIP 1e-15
.ends trip_inverter
.subckt delay_generator TRIG EN IREF OUT VDD VSS
Cw0 ramp VSS 6.4e-15
Cw1 ramp trip 1e-15
Cw2 iout VSS 4e-15
Cw3 trip VSS 2e-15
Cw4 pre_b VSS 1e-15
Cw5 dis VSS 1e-15
Cw6 dis_b VSS 1e-15
Cw7 latched VSS 1e-15
Cw8 out VSS 1e-15
.ends delay_generator
"""


def test_wire_loads_are_the_macro_less_its_leaves():
    wires = model_bench.wire_loads(NETLIST_TEXT, TOP_TEXT)
    assert wires["ramp"] == pytest.approx(1.4e-15)
    assert wires["iout"] == pytest.approx(0.0)
    assert wires["trip"] == pytest.approx(1e-15)
    assert sorted(wires) == ["iout", "ramp", "trip"]
    with pytest.raises(model_bench.BenchError):
        model_bench.wire_lines(wires, {"ramp": "ramp", "dis": "dis"})


def test_wire_loads_fail_without_the_macro_or_with_less_than_the_leaves():
    leaves_only = NETLIST_TEXT.split(".subckt delay_generator")[0]
    with pytest.raises(model_bench.BenchError):
        model_bench.wire_loads(leaves_only, TOP_TEXT)
    with pytest.raises(model_bench.BenchError):
        model_bench.wire_loads(NETLIST_TEXT.replace("6.4e-15", "1e-15"), TOP_TEXT)
    with pytest.raises(model_bench.BenchError):
        model_bench.wire_loads(NETLIST_TEXT.replace("6.4e-15", "6.4ff"), TOP_TEXT)


def test_with_params():
    body = "* deck\n.param code=16 vout=1.1\nR1 a 0 1k\n"
    assert ".param code=20 vout=1.05\n" in model_bench.with_params(body, code=20, vout=1.05)
    with pytest.raises(model_bench.BenchError):
        model_bench.with_params(body, code=20)


def test_read_spectrum(tmp_path):
    path = tmp_path / "noise_spectrum"
    path.write_text(" 1.0e3  2.0e-8 \n 1.0e4  1.0e-8 \n")
    assert model_bench.read_spectrum(str(path)) == [(1e3, 2e-8), (1e4, 1e-8)]
    path.write_text(" 1.0e3  2.0e-8 \n 1.0e4 \n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_spectrum(str(path))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_spectrum(str(tmp_path / "missing"))
