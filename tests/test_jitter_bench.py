"""The jitter bench on stand-ins whose ramp, trip point and noise are known."""
import math

import pytest

from benches import jitter_bench, ngspice

HEADER = ".temp 27\n.param vdd=1.8\n"
BOLTZMANN = 1.380649e-23

# OUT as in tests/cases/fake_delay_generator.spice, so the trim picks code 2; RAMP falls
# from VDD at 0.15 V/ns plus 5 mV/ns a code once TRIG has passed half VDD at 2.05 ns
MACRO = """* stand-in macro with a linear ramp
.subckt delay_generator TRIG EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF OUT VDD VSS
EIN near VSS TRIG VSS 1
TLINE near VSS far VSS Z0=100 TD={5n - 50p*code}
RFAR far VSS 100
EOUT OUT VSS far VSS 1
BRAMP RAMP VSS V=max(V(VDD) - {(0.15 + 0.005*code)*1e9}*max(time - 2.05e-9, 0), 0)
RRAMP RAMP VSS 1meg
.ends delay_generator
"""

# the held ramp sees 100k in the mirror and 300k in the ramp node on 100 fF; V_trip is 0.8 V.
# The mirror's one reference and one output pair let the bench find its device groups; the
# output cascode's gate is at VSS, so the pair is off and silent and the known answer stays
# that of the two resistors.
LEAVES = """* stand-in leaves for the noise copy
.model nunit nmos level=1 vto=0.5 kp=100u
.subckt mirror_trim IREF IOUT EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
RBIAS IOUT VSS 100k
RB IREF VB 10k
MREFC VB IREF MIDR VSS nunit W=1u L=1u
MREFU MIDR VB VSS VSS nunit W=1u L=1u
MOUTC IOUT VSS MIDO VSS nunit W=1u L=1u
MOUTU MIDO VB VSS VSS nunit W=1u L=1u
.ends mirror_trim
.subckt ramp_node RAMP IOUT PRE_B DIS DIS_B VDD VSS
VSWITCH RAMP IOUT 0
CRAMP RAMP VSS 100f
RLEAK RAMP VSS 300k
.ends ramp_node
.subckt trip_inverter RAMP TRIP VDD VSS
BTRIP TRIP VSS V=V(VDD)/2*(1 - tanh(20*(V(RAMP) - 0.8)))
.ends trip_inverter
.subckt trigger_control TRIG EN TRIP PRE_B DIS DIS_B LATCHED VDD VSS
RPRE PRE_B VSS 1meg
RDIS DIS VSS 1meg
RDISB DIS_B VSS 1meg
RLATCHED LATCHED VSS 1meg
.ends trigger_control
"""
R_MIRROR, R_RAMP, C_RAMP = 100e3, 300e3, 100e-15


def slope_v_per_ns(code):
    return 0.15 + 0.005 * code


def known_rms_ps(code):
    """Thermal noise of the two resistors on the capacitor, by the band (from the ramp's band to
    10 GHz) and by the window (2 kT/C (1 - exp(-T/tau)) over the whole spectrum), in ps."""
    ramp_s = (1.8 - 0.8) / (slope_v_per_ns(code) * 1e9)
    low = 1 / (2 * math.pi ** 2 * ramp_s)
    tau = R_MIRROR * R_RAMP / (R_MIRROR + R_RAMP) * C_RAMP
    kelvin = 27 + 273.15
    band = 2 * BOLTZMANN * kelvin / (math.pi * C_RAMP) * (math.atan(2 * math.pi * 10e9 * tau)
                                                         - math.atan(2 * math.pi * low * tau))
    window = 2 * BOLTZMANN * kelvin / C_RAMP * (1 - math.exp(-ramp_s / tau))
    slope = slope_v_per_ns(code) * 1e9
    return math.sqrt(band) / slope * 1e12, math.sqrt(window) / slope * 1e12


@pytest.fixture
def jitter_run(command_root):
    """A project root with the stand-ins for the top and its leaves."""
    return command_root(("benches/delay.sp", "benches/jitter.sp", "benches/jitter_noise.sp", "benches/fixture.spice"),
                        LEAVES, HEADER, top=MACRO)


SPLIT = [f"share_{integral}_{group}_pct" for integral in ("band", "window")
         for group in ("output", "reference", "cascode", "resistor", "flicker", "rest")]
NAMES = ["code", "vtrip_v"] + [f"{name}{suffix}_{unit}" for suffix in ("", "_code16") for name, unit in (
    ("t_ramp", "ns"), ("slope", "v_per_ns"), ("rms", "ps"), ("rms_band", "ps"), ("rms_window", "ps"),
    ("resistor_share", "pct"), ("noise_band", "uv"), ("noise_window", "uv"), ("window_moves", "pct"))] + SPLIT


def test_jitter_bench(jitter_run, capsys):
    assert jitter_bench.main() == 0
    figures = ngspice.read_figures(capsys.readouterr().out, NAMES)
    assert figures["code"] == 2
    assert figures["vtrip_v"] == pytest.approx(0.8, abs=1e-4)
    for code, suffix in ((2, ""), (16, "_code16")):
        assert figures[f"slope{suffix}_v_per_ns"] == pytest.approx(slope_v_per_ns(code), rel=1e-3)
        assert figures[f"t_ramp{suffix}_ns"] == pytest.approx(1.0 / slope_v_per_ns(code), abs=1e-3)
        band, window = known_rms_ps(code)
        assert figures[f"rms_band{suffix}_ps"] == pytest.approx(band, rel=0.01)
        assert figures[f"rms_window{suffix}_ps"] == pytest.approx(window, rel=0.01)
        # the window is the larger here: the RC's corner lies inside the band
        assert figures[f"rms{suffix}_ps"] == figures[f"rms_window{suffix}_ps"] > band * 1.05
        # the mirror's 100k carries 300k / 400k of the noise power
        assert figures[f"resistor_share{suffix}_pct"] == pytest.approx(75, abs=0.1)
    # the split at the trimmed code: the resistors, and the ramp node's 300k as the rest
    for integral in ("band", "window"):
        assert figures[f"share_{integral}_resistor_pct"] == pytest.approx(75, abs=0.1)
        assert figures[f"share_{integral}_rest_pct"] == pytest.approx(25, abs=0.1)
        assert sum(figures[name] for name in SPLIT if f"_{integral}_" in name) == pytest.approx(100, abs=0.01)


def test_jitter_bench_fails_when_the_ramp_never_trips(jitter_run):
    (jitter_run / "spice/delay_generator.spice").write_text(MACRO.replace("max(time - 2.05e-9, 0)", "0"))
    assert jitter_bench.main() == 1


@pytest.mark.parametrize("printed", ["", 'echo "slope_v_per_ns = none"'])
def test_jitter_bench_fails_on_a_missing_or_garbled_figure(jitter_run, printed):
    deck = jitter_run / "benches/jitter.sp"
    text = deck.read_text()
    deck.write_text(text.replace('echo "slope_v_per_ns = $&slope_v_per_ns"', printed))
    assert deck.read_text() != text
    assert jitter_bench.main() == 1


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("RBIAS IOUT VSS 100k", "GBIAS IOUT VSS IOUT VSS 10u").replace("RB IREF VB 10k",
                                                                                           "VB IREF VB 0"),
    lambda text: text.replace("MOUTC IOUT", "MOUTC OTHER"),
])
def test_jitter_bench_fails_without_the_mirror_resistor_or_output_pair(jitter_run, edit):
    (jitter_run / "cells.spice").write_text(edit(LEAVES))
    assert jitter_bench.main() == 1


def test_jitter_bench_fails_when_a_simulation_fails(jitter_run):
    (jitter_run / "cells.spice").write_text(LEAVES.replace("BTRIP", "XTRIP TRIP missing_cell\n*"))
    assert jitter_bench.main() == 1


def test_ramp_deck_drops_the_plain_top_when_the_macro_is_given():
    template = "* ramp\n.param code=16\n.include $ROOT/spice/delay_generator.spice\n.control\ntran 20p 12n\n.endc\n"
    deck, recipe = jitter_bench.split_deck(template, HEADER, "cells.spice", "/root", True, "ramp")
    assert "delay_generator.spice" not in deck and ".control" not in deck
    assert recipe == ["tran 20p 12n"]
    with pytest.raises(ngspice.SimulationError):
        jitter_bench.split_deck(template.replace(".include $ROOT/spice/delay_generator.spice\n", ""), HEADER,
                                "cells.spice", "/root", True, "ramp")
    with pytest.raises(ngspice.SimulationError):
        jitter_bench.split_deck("* ramp\n.param code=16\n", HEADER, "cells.spice", "/root", False, "ramp")
