"""Trigger edge bench: the delay at code 16 against the rise time of TRIG's source."""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import ngspice, trim_bench

CODE = 16
EDGES_PS = (100, 200, 300, 500, 700, 1000)
REFERENCE_EDGE_PS = 100
TERM_EDGE_PS = 300
SUPPLIES = ("1.62", "1.8", "1.98")
TEMPERATURES = ("-40", "27", "85")
NOMINAL = ("1.8", "27")
CONDITIONS = tuple((vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES)

# The edge is the rise time of the pulse at trig_src, a straight ramp from 0 to 100 % of VDD,
# so its 10 to 90 % time is 0.8 of it. The pin sees it through the fixture's 1 kOhm.
TRIGGER_SOURCE = re.compile(r"^(VTRIG trig_src 0 pulse\(0 \{vdd\} \S+ )\S+( .*)$", re.M)

# The delay deck's 30 ps step reads the 300 ps term up to 2.3 ps off at 1.62 V and -40 C,
# about a third of its move, so the bench runs at 10 ps (doc/notes/trigger_edge-step.rst).
STEP = "10p"
TRANSIENT = re.compile(r"^(tran )\S+( .*)$", re.M)


class EdgeError(Exception):
    pass


def edge_template(template):
    """The delay deck with TRIG's rise time as the parameter edge, at the bench's own step."""
    template, count = TRIGGER_SOURCE.subn(
        lambda match: f".param edge={REFERENCE_EDGE_PS}p\n{match.group(1)}{{edge}}{match.group(2)}", template)
    if count != 1:
        raise ngspice.SimulationError(f"{trim_bench.TEMPLATE} must hold exactly one VTRIG pulse on trig_src")
    template, count = TRANSIENT.subn(lambda match: f"{match.group(1)}{STEP}{match.group(2)}", template)
    if count != 1:
        raise ngspice.SimulationError(f"{trim_bench.TEMPLATE} must hold exactly one tran line")
    return template


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EdgeError(f"{what} is {value!r}, not a number")
    return float(value)


def delay_of(delays, edge_ps, where=""):
    if edge_ps not in delays:
        raise EdgeError(f"no delay for {edge_ps} ps edges{where}")
    delay = number(delays[edge_ps], f"the delay for {edge_ps} ps edges{where}")
    if delay <= 0:
        raise EdgeError(f"the delay for {edge_ps} ps edges{where} is {delay} ns")
    return delay


def edge_changes_pct(delays):
    """Change of each delay against the delay with 100 ps edges, in %; delays in ns by edge in ps."""
    reference = delay_of(delays, REFERENCE_EDGE_PS)
    return {edge: (delay_of(delays, edge) / reference - 1) * 100 for edge in delays if edge != REFERENCE_EDGE_PS}


def edge_term_ps(delays, where=""):
    """Delay with 300 ps edges less the delay with 100 ps edges, in ps."""
    return (delay_of(delays, TERM_EDGE_PS, where) - delay_of(delays, REFERENCE_EDGE_PS, where)) * 1000


def term_moves(terms):
    """The term's change against its nominal value over the supply and temperature grid.

    Returns the smallest and largest change and the largest magnitude, in ps.
    """
    for condition in CONDITIONS:
        if condition not in terms:
            raise EdgeError(f"no 300 ps term at {condition[0]} V and {condition[1]} C")
    nominal = number(terms[NOMINAL], "the nominal term")
    moves = [number(terms[vdd, temp], f"the term at {vdd} V and {temp} C") - nominal for vdd, temp in CONDITIONS]
    return min(moves), max(moves), max(abs(move) for move in moves)


def measure(context, runs, name):
    """Delays at code 16 for (vdd, temp, edge) runs, in one ngspice session."""
    delays = {}
    with trim_bench.DelaySession(**context, name=name, title="trigger edge bench") as session:
        for vdd, temp, edge in runs:
            delays[vdd, temp, edge] = session.measure(CODE, vdd, temp, edge=f"{edge}p")
    return delays


def run(root, header, netlist, folder):
    """Delays by edge at 1.8 V and 27 C, and the 300 ps term by condition."""
    context = trim_bench.bench_context(root, header, netlist, folder)
    context["template"] = edge_template(context["template"])

    # the nominal 100 ps run comes first, so it is the deck as loaded
    nominal = [(*NOMINAL, edge) for edge in EDGES_PS]
    others = [(vdd, temp, edge) for vdd, temp in CONDITIONS if (vdd, temp) != NOMINAL
              for edge in (REFERENCE_EDGE_PS, TERM_EDGE_PS)]
    at_27 = nominal + [entry for entry in others if entry[1] == "27"]
    extremes = [entry for entry in others if entry[1] != "27"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        parts = [pool.submit(measure, context, at_27, "edge_27c"),
                 pool.submit(measure, context, extremes, "edge_extremes")]
        delays = {**parts[0].result(), **parts[1].result()}

    by_edge = {edge: delays[(*NOMINAL, edge)] for edge in EDGES_PS}
    terms = {}
    for vdd, temp in CONDITIONS:
        edges = {edge: delays[vdd, temp, edge] for edge in (REFERENCE_EDGE_PS, TERM_EDGE_PS)}
        terms[vdd, temp] = edge_term_ps(edges, f" at {vdd} V and {temp} C")
    return by_edge, terms


def condition_name(vdd, temp):
    """1.62 V and -40 C as 1v62_m40c."""
    return f"{vdd.replace('.', 'v')}_{temp.replace('-', 'm')}c"


def main():
    env = os.environ
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    try:
        by_edge, terms = run(os.getcwd(), header, env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"])
        changes = edge_changes_pct(by_edge)
        move_min, move_max, move = term_moves(terms)
    except (ngspice.SimulationError, EdgeError) as error:
        print(f"trigger edge bench: {error}", file=sys.stderr)
        return 1

    for edge in EDGES_PS:
        print(f"delay_{edge}ps_ns = {by_edge[edge]:.5f}")
    for edge in EDGES_PS[1:]:
        print(f"edge_{edge}ps_pct = {changes[edge]:.4f}")
    for vdd, temp in CONDITIONS:
        print(f"term_{condition_name(vdd, temp)}_ps = {terms[vdd, temp]:.3f}")
    print(f"term_300ps_ps = {terms[NOMINAL]:.3f}")
    print(f"term_move_min_ps = {move_min:.3f}")
    print(f"term_move_max_ps = {move_max:.3f}")
    print(f"term_move_ps = {move:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
