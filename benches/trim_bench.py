"""Trim bench: the production trim procedure run on the transistors.

signoff runs this once per corner, condition and mismatch sample. It trims at
SIGNOFF_TRIM_VDD and SIGNOFF_TRIM_TEMP where the row sets them, else at the
run's own condition, then simulates the chosen code at the run's condition.
"""
import os
import re
import sys

from benches import ngspice
from delaygen import trim

TEMPLATE = "benches/delay.sp"
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
TOP_INCLUDE = re.compile(r"^\.include \S*/spice/delay_generator\.spice\n", re.M)
TOP_SUBCKT = re.compile(r"^\.subckt delay_generator\s", re.M | re.I)
CONTROL = re.compile(r"^\.control\n(.*?)^\.endc\n", re.M | re.S)


def netlist_has_top(netlist):
    """True when signoff's netlist already holds the macro (the drawn macro's flat extraction)."""
    with open(netlist) as handle:
        return bool(TOP_SUBCKT.search(handle.read()))


def condition_header(header, vdd, temp):
    """The signoff header with its own .temp and vdd replaced by the given condition."""
    kept = [line for line in header.splitlines()
            if not line.lower().startswith(".temp") and not re.match(r"\.param\s+vdd\s*=", line, re.I)]
    return "\n".join(kept + [f".temp {temp}", f".param vdd={vdd}"])


def session_body(body, name, top_given):
    """A deck body without its control block, for a session, and the lines of that block."""
    control = CONTROL.search(body)
    if not control:
        raise ngspice.SimulationError(f"{name} must hold one .control block")
    recipe = [line for line in control.group(1).splitlines() if line.strip() and not line.startswith("*")]
    body = body[:control.start()] + body[control.end():]
    # the macro from signoff replaces the plain top, whose leaves would have no top-level wiring
    if top_given:
        body, count = TOP_INCLUDE.subn("", body)
        if count != 1:
            raise ngspice.SimulationError(f"{name} must include spice/delay_generator.spice exactly once")
    return body, recipe


def check_temperature(text, temp, name):
    """Fail unless every analysis in text ran at temp."""
    temps = {float(value) for value in ANALYSIS_TEMP.findall(text)}
    if temps != {float(temp)}:
        raise ngspice.SimulationError(f"{name}: ngspice ran at {sorted(temps)} C, not {temp} C")


def delay_deck(template, header, netlist, root, code, vdd, temp, top_given=False, params=None,
               title="trim bench"):
    """The delay deck for a session, and the lines of its control block, which measure one delay.

    params sets more of the template's own .param lines, as code does.
    """
    body = template.split("\n", 1)[1].replace("$ROOT", root)
    for name, value in {"code": code, **(params or {})}.items():
        body, count = re.subn(rf"^\.param {re.escape(name)}=\S+$", f".param {name}={value}", body, flags=re.M)
        if count != 1:
            raise ngspice.SimulationError(f"{TEMPLATE} must hold exactly one '.param {name}=' line")
    body, recipe = session_body(body, TEMPLATE, top_given)
    deck = "\n".join([f"* {title}, from code {code} at {vdd} V and {temp} C",
                      condition_header(header, vdd, temp), f".include {netlist}", body])
    return deck, recipe


class DelaySession:
    """Delays of the macro from one ngspice session, parsed once.

    The first delay loads the deck at its code and condition; each later one sets
    them with alterparam and reset, which keeps the run's mismatch sample.
    """

    def __init__(self, template, header, netlist, root, folder, top_given, name="trim_session",
                 title="trim bench"):
        self.template, self.header, self.netlist, self.root = template, header, netlist, root
        self.top_given, self.name, self.folder, self.title = top_given, name, folder, title
        self.session, self.recipe = None, None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self.session:
            self.session.close()
            self.session = None

    def measure(self, code, vdd, temp, **params):
        if self.session is None:
            deck, self.recipe = delay_deck(self.template, self.header, self.netlist, self.root, code, vdd, temp,
                                           self.top_given, params, self.title)
            deck_path = os.path.join(self.folder, self.name + ".sp")
            with open(deck_path, "w") as handle:
                handle.write(deck)
            self.session = ngspice.Session(deck_path, os.path.join(self.folder, self.name + ".log"),
                                           cwd=self.folder)
            lines = []
        else:
            # reset restores the deck's .temp, so the temperature follows it
            settings = {"code": code, "vdd": vdd, **params}
            lines = [f"alterparam {name}={value}" for name, value in settings.items()]
            lines += ["reset", f"option temp={temp}"]
        text = self.session.command(lines + self.recipe + ["destroy all"])
        check_temperature(text, temp, f"code {code} at {vdd} V")
        return ngspice.read_figures(text, ["delay_ns"])["delay_ns"]


def bench_context(root, header, netlist, folder):
    """What a DelaySession needs besides its name."""
    with open(os.path.join(root, TEMPLATE)) as handle:
        template = handle.read()
    return dict(template=template, header=header, netlist=netlist, root=root, folder=folder,
                top_given=netlist_has_top(netlist))


def trim_and_measure(context, trim_vdd, trim_temp, vdd, temp, name="trim_session"):
    """The production trim at one condition, then the delay at its code at another, in one session.

    Returns the code, the fit's a and b, the probe delays by code and the delay.
    """
    probes = {}
    with DelaySession(**context, name=name) as session:
        def probe(code):
            probes[code] = session.measure(code, trim_vdd, trim_temp)
            return probes[code]

        code, a, b = trim.trim(probe)
        return code, a, b, probes, session.measure(code, vdd, temp)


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
