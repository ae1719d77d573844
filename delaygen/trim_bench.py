"""Trim bench: the production trim procedure run on the transistors.

signoff runs this once per corner, condition and mismatch sample. It trims at
SIGNOFF_TRIM_VDD and SIGNOFF_TRIM_TEMP where the row sets them, else at the
run's own condition, then simulates the chosen code at the run's condition.
"""
import os
import re
import sys

from delaygen import ngspice, trim

TEMPLATE = "benches/delay.sp"
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
TOP_INCLUDE = re.compile(r"^\.include \S*/spice/delay_generator\.spice\n", re.M)
TOP_SUBCKT = re.compile(r"^\.subckt delay_generator\s", re.M | re.I)


def netlist_has_top(netlist):
    """True when signoff's netlist already holds the macro (the drawn macro's flat extraction)."""
    with open(netlist) as handle:
        return bool(TOP_SUBCKT.search(handle.read()))


def condition_header(header, vdd, temp):
    """The signoff header with its own .temp and vdd replaced by the given condition."""
    kept = [line for line in header.splitlines()
            if not line.lower().startswith(".temp") and not re.match(r"\.param\s+vdd\s*=", line, re.I)]
    return "\n".join(kept + [f".temp {temp}", f".param vdd={vdd}"])


def delay_deck(template, header, netlist, root, code, vdd, temp, top_given=False):
    body = template.split("\n", 1)[1].replace("$ROOT", root)
    body, count = re.subn(r"^\.param code=\S+$", f".param code={code}", body, flags=re.M)
    if count != 1:
        raise ngspice.SimulationError(f"{TEMPLATE} must hold exactly one '.param code=' line")
    # the macro from signoff replaces the plain top, whose leaves would have no top-level wiring
    if top_given:
        body, count = TOP_INCLUDE.subn("", body)
        if count != 1:
            raise ngspice.SimulationError(f"{TEMPLATE} must include spice/delay_generator.spice exactly once")
    return "\n".join([f"* trim bench, code {code} at {vdd} V and {temp} C",
                      condition_header(header, vdd, temp), f".include {netlist}", body])


def measure(code, vdd, temp, *, template, header, netlist, root, folder, top_given):
    name = f"code{code:02d}_{vdd}V_{temp}C"
    deck_path = os.path.join(folder, name + ".sp")
    with open(deck_path, "w") as deck:
        deck.write(delay_deck(template, header, netlist, root, code, vdd, temp, top_given))
    text = ngspice.run(deck_path, os.path.join(folder, name + ".log"))
    temps = {float(value) for value in ANALYSIS_TEMP.findall(text)}
    if temps != {float(temp)}:
        raise ngspice.SimulationError(f"{name}: ngspice ran at {sorted(temps)} C, not {temp} C")
    return ngspice.read_figures(text, ["delay_ns"])["delay_ns"]


def bench_context(root, header, netlist, folder):
    """What measure needs besides the code and the condition."""
    with open(os.path.join(root, TEMPLATE)) as handle:
        template = handle.read()
    return dict(template=template, header=header, netlist=netlist, root=root, folder=folder,
                top_given=netlist_has_top(netlist))


def trim_and_measure(context, trim_vdd, trim_temp, vdd, temp):
    """The production trim at one condition, then the delay at its code at another.

    Returns the code, the fit's a and b, the probe delays by code and the delay.
    """
    probes = {}

    def probe(code):
        probes[code] = measure(code, trim_vdd, trim_temp, **context)
        return probes[code]

    code, a, b = trim.trim(probe)
    return code, a, b, probes, measure(code, vdd, temp, **context)


def main():
    env = os.environ
    vdd, temp = env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]
    trim_vdd = env.get("SIGNOFF_TRIM_VDD") or vdd
    trim_temp = env.get("SIGNOFF_TRIM_TEMP") or temp
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    context = bench_context(os.getcwd(), header, env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"])

    try:
        code, a, b, probes, delay = trim_and_measure(context, trim_vdd, trim_temp, vdd, temp)
    except (ngspice.SimulationError, trim.TrimError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    for probe_code, probe_delay in probes.items():
        print(f"probe_{probe_code}_ns = {probe_delay:.5f}")
    print(f"code = {code}")
    print(f"predicted_ns = {trim.predict(a, b, code):.5f}")
    print(f"delay_ns = {delay:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
