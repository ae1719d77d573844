"""The trim loop bench's figures, on made-up records and on a stand-in macro with a known delay."""
import os

import numpy
import pytest

from benches import ngspice, trim_bench, trim_loop_bench, waveform

VDD = 1.8
STEP = 20e-12


def edge(time, at, rise=100e-12):
    return numpy.clip((time - at) / rise, 0, 1)


def loop_record(delays_after, code=20, done_at=1447e-9, end=1520e-9, early=4.9e-9, pin_change=None):
    """TRIG every 20 ns from 2 ns, start rising at 14 ns and done at done_at.

    Triggers before done give `early`; the k-th after it gives delays_after[k], and the
    rest the last of them. The pins hold code, and change by pin_change=(time, code).
    """
    time = numpy.arange(0, end, STEP)
    trig = numpy.zeros_like(time)
    out = numpy.zeros_like(time)
    after = 0
    for rise in numpy.arange(2e-9, end - 10e-9, 20e-9):
        if rise > done_at:
            delay = delays_after[min(after, len(delays_after) - 1)]
            after += 1
        else:
            delay = early
        trig += edge(time, rise) - edge(time, rise + 10e-9)
        out += edge(time, rise + delay) - edge(time, rise + 10.2e-9)
    start = edge(time, 14e-9) - edge(time, 34e-9)
    done = edge(time, done_at)
    pins = []
    for bit in (4, 3, 2, 1, 0):
        level = numpy.full_like(time, (code >> bit) & 1, dtype=float)
        if pin_change is not None:
            level = level + (((pin_change[1] >> bit) & 1) - level) * edge(time, pin_change[0])
        pins.append(level * VDD)
    return time, trig * VDD, out * VDD, start * VDD, done * VDD, pins


def test_known_loop():
    record = loop_record([5.06e-9, 5.04e-9, 5.03e-9, 5.02e-9], code=21)
    figures = waveform.loop_figures(*record, VDD)
    assert figures["code"] == 21
    assert figures["delay_ns"] == pytest.approx(5.03, abs=1e-3)
    # rises at 22 to 1442 ns
    assert figures["triggers"] == 72


def test_start_and_done_swapped_fail():
    time, trig, out, start, done, pins = loop_record([5.0e-9])
    with pytest.raises(waveform.WaveformError):
        waveform.loop_figures(time, trig, out, done, start, pins, VDD)


def test_done_that_never_rises_fails():
    time, trig, out, start, done, pins = loop_record([5.0e-9])
    with pytest.raises(waveform.WaveformError):
        waveform.loop_figures(time, trig, out, start, numpy.zeros_like(done), pins, VDD)


def test_record_ending_before_the_third_trigger_after_done_fails():
    record = loop_record([5.0e-9], end=1500e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.loop_figures(*record, VDD)


def test_trigger_without_output_edge_fails():
    record = loop_record([5.0e-9, 5.0e-9, 12e-9])
    with pytest.raises(waveform.WaveformError):
        waveform.loop_figures(*record, VDD)


def test_pins_that_change_after_done_fail():
    record = loop_record([5.0e-9], code=20, pin_change=(1470e-9, 21))
    with pytest.raises(waveform.WaveformError):
        waveform.loop_figures(*record, VDD)


def test_pin_between_the_rails_fails():
    time, trig, out, start, done, pins = loop_record([5.0e-9])
    pins[2] = numpy.full_like(time, VDD / 2)
    with pytest.raises(waveform.WaveformError):
        waveform.loop_figures(time, trig, out, start, done, pins, VDD)


def test_pin_code_is_msb_first():
    time = numpy.array([0.0, 1.0])
    pins = [numpy.full(2, level * VDD) for level in (1, 0, 0, 1, 1)]
    assert waveform.pin_code(time, pins, 0.5, VDD) == 19


@pytest.mark.parametrize("loop_code, procedure_code", [(15, 17), (17, 15)])
def test_code_difference_in_either_order(monkeypatch, loop_code, procedure_code):
    monkeypatch.setattr(trim_loop_bench, "run_loop", lambda *args: {"code": loop_code})
    monkeypatch.setattr(trim_bench, "trim_and_measure", lambda *args: (procedure_code, 0, 0, {}, 5.0))
    monkeypatch.setattr(trim_bench, "bench_context", lambda *args: {"top_given": True})
    figures = trim_loop_bench.run("/root", "", "cells.spice", "/folder", "1.8", "27")
    assert figures["code_difference"] == 2
    assert figures["python_code"] == procedure_code


# A stand-in whose delay is -5.36 ns + 665.6 ns / (48 + code) from its TRIM pins: 5.04 ns at
# code 16 and 4.88 ns at 17, either side of the sampler's threshold near 4.99 ns at tt, so
# the search and the Python procedure both land on 16. x climbs to 1 V over the delay, its current
# following TRIG's edge in proportion, so that the climb starts in effect at TRIG's 50 %, and it
# is cleared only while TRIG is low.
MACRO = """* stand-in macro whose delay follows its TRIM pins
.subckt delay_generator TRIG EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF OUT VDD VSS
BCODE code VSS V=16*(V(TRIM4)>V(VDD)/2)+8*(V(TRIM3)>V(VDD)/2)+4*(V(TRIM2)>V(VDD)/2)+2*(V(TRIM1)>V(VDD)/2)+(V(TRIM0)>V(VDD)/2)
RCODE code VSS 1meg
BX VSS x I=1e-12/(1e-9*(665.6/(48+V(code))-5.36))*V(TRIG)/V(VDD) - 0.1*V(x)*(V(TRIG)<0.1*V(VDD))
CX x VSS 1p
BOUT OUT VSS V=V(VDD)*(V(TRIG)>V(VDD)/2)*0.5*(1+tanh(20*(V(x)-1)))
.ends delay_generator
"""

CORNER_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
                "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
                "rescap/res_typical__cap_typical__lin.spice"]


def kit_header():
    """The kit's typical models, as signoff's header at tt gives them."""
    combined = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    params = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    lines = [f".param {param}" for param in params]
    lines += [f".include {os.path.join(combined, name)}" for name in CORNER_FILES]
    return "\n".join(lines + [".temp 27", ".param vdd=1.8"]) + "\n"


@pytest.fixture
def loop_run(command_root):
    """A project root with the stand-in as the macro that signoff gives."""
    files = ("benches/delay.sp", "benches/fixture.spice", trim_loop_bench.TEMPLATE,
             trim_loop_bench.SAMPLER_STAND_IN, trim_loop_bench.CELLS_SCRIPT, trim_loop_bench.SEARCH)
    return command_root(files, MACRO, kit_header(), run="run")


def test_loop_bench_on_the_stand_in(loop_run, capsys):
    assert trim_loop_bench.main() == 0
    figures = ngspice.read_figures(capsys.readouterr().out, ["code", "delay_ns", "triggers", "python_code",
                                                             "python_delay_ns", "code_difference"])
    assert figures["code"] == 16
    assert figures["python_code"] == 16
    assert figures["code_difference"] == 0
    assert figures["triggers"] == 72
    for name in ("delay_ns", "python_delay_ns"):
        assert figures[name] == pytest.approx(5.04, abs=0.005), name
    deck = (loop_run / "run/trim_loop.sp").read_text()
    assert "spice/delay_generator.spice" not in deck


def test_loop_bench_fails_without_its_record(loop_run):
    deck = loop_run / trim_loop_bench.TEMPLATE
    text = deck.read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith("wrdata")) + "\n")
    assert trim_loop_bench.main() == 1


def test_loop_bench_fails_when_the_search_does_not_compile(loop_run):
    search = loop_run / trim_loop_bench.SEARCH
    search.write_text(search.read_text().replace("endmodule", ""))
    assert trim_loop_bench.main() == 1


def test_loop_deck_needs_the_top_include_when_the_macro_is_given():
    with pytest.raises(ngspice.SimulationError):
        trim_loop_bench.loop_deck("* loop\nVDD vdd 0 1.8\n", "", "cells.spice", [], "/root", True)
