"""Jitter bench: the rms delay jitter, estimated from .noise at the code that the production trim picks.

signoff runs this once per corner. The trim runs at 1.8 V and 27 C on the same netlist; the
estimate runs at the corner's own supply and temperature, at the trimmed code and at code 16.
The held ramp's noise spectrum is integrated over the band from 1/(2 pi^2 T_ramp) upward and
over the whole spectrum with the ramp's window 4 sin^2(pi f T_ramp); the jitter is the larger.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import ngspice, noise, trim_bench
from delaygen import trim

RAMP_TEMPLATE = "benches/jitter.sp"
NOISE_TEMPLATE = "benches/jitter_noise.sp"
TRIM_VDD, TRIM_TEMP = "1.8", "27"
REFERENCE_CODE = 16
# the spectrum runs from where the window integral has long stopped moving (the bench
# checks the decade above the start) to where the held node's noise has fallen away
SPECTRUM_FROM_HZ = 100
SPECTRUM_TO_HZ = 10e9
CODE_PARAM = re.compile(r"^\.param code=(\d+)$", re.M)


def split_deck(template, header, netlist, root, top_given, name):
    """The deck for a session at the header's condition, and the lines of its control block."""
    title, body = template.split("\n", 1)
    body, recipe = trim_bench.session_body(body.replace("$ROOT", root), name, top_given)
    return "\n".join([title, header, f".include {netlist}", body]), recipe


class CodeSession:
    """One ngspice session on a bench deck at the run's condition; the code changes by alterparam and reset."""

    def __init__(self, deck, folder, name, temp):
        self.folder, self.name, self.temp = folder, name, float(temp)
        path = os.path.join(folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        codes = CODE_PARAM.findall(deck)
        if len(codes) != 1:
            raise ngspice.SimulationError(f"{name} must hold exactly one '.param code=' line")
        self.code = int(codes[0])
        self.session = ngspice.Session(path, os.path.join(folder, name + ".log"), cwd=folder)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.session.close()

    def run(self, lines, code=None, **params):
        """Output of lines run at a code; params are set by alterparam too."""
        setting = [f"alterparam {name}={value}" for name, value in params.items()]
        if code is not None and code != self.code:
            setting.append(f"alterparam code={code}")
            self.code = code
        if setting:
            setting.append("reset")
        text = self.session.command(setting + lines + ["destroy all"])
        trim_bench.check_temperature(text, self.temp, self.name)
        return text


def trimmed_code(context):
    with trim_bench.DelaySession(**context, name="jitter_trim") as session:
        code, _, _ = trim.trim(lambda code: session.measure(code, TRIM_VDD, TRIM_TEMP))
    return code


def estimate(ramp, ramp_recipe, copy, vtrip, code, groups):
    """Ramp time, slope, both noise integrals, their split by device group and the jitter at one code, in SI units."""
    text = ramp.run([f"set vtrip = {vtrip:.7g}"] + ramp_recipe, code)
    figures = ngspice.read_figures(text, ["t_ramp_ns", "slope_v_per_ns"])
    ramp_s, slope = figures["t_ramp_ns"] * 1e-9, figures["slope_v_per_ns"] * 1e9

    # spectrum of RAMP held at V_trip, every device's part with it
    rawfile = f"noise1_code{code:02d}.raw"
    path = os.path.join(copy.folder, rawfile)
    if os.path.exists(path):
        os.remove(path)
    copy.run(["save all", f"noise v(nramp) vnhold dec 20 {SPECTRUM_FROM_HZ:g} {SPECTRUM_TO_HZ:.0e} 1",
              "setplot noise1", "set filetype=ascii", f"write {rawfile}"], code, vhold=f"{vtrip:.7g}")
    return dict(noise.jitter_estimate(path, groups, ramp_s, slope, SPECTRUM_FROM_HZ), ramp_s=ramp_s, slope=slope)


def run(root, header, netlist, folder, temp):
    """Trimmed code, V_trip and the estimates by code."""
    try:
        with open(netlist) as handle:
            groups = noise.mirror_groups(handle.read())
    except OSError as error:
        raise noise.NoiseError(f"cannot read {netlist}: {error}") from None
    context = trim_bench.bench_context(root, header, netlist, folder)
    templates = {}
    for path in (RAMP_TEMPLATE, NOISE_TEMPLATE):
        with open(os.path.join(root, path)) as handle:
            templates[path] = handle.read()
    ramp_deck, ramp_recipe = split_deck(templates[RAMP_TEMPLATE], header, netlist, root, context["top_given"],
                                        RAMP_TEMPLATE)
    # The noise copy has a deck of its own, because .noise needs the sparse solver
    # and the macro's transient is far slower with it.
    noise_deck, trip_recipe = split_deck(templates[NOISE_TEMPLATE], header, netlist, root, False, NOISE_TEMPLATE)

    # trim beside the code-16 estimate
    with ThreadPoolExecutor(max_workers=1) as pool:
        trimmed = pool.submit(trimmed_code, context)
        with CodeSession(ramp_deck, folder, "jitter_ramp", temp) as ramp, \
                CodeSession(noise_deck, folder, "jitter_noise", temp) as copy:
            vtrip = ngspice.read_figures(copy.run(trip_recipe), ["vtrip_v"])["vtrip_v"]
            results = {REFERENCE_CODE: estimate(ramp, ramp_recipe, copy, vtrip, REFERENCE_CODE, groups)}
            code = trimmed.result()
            if code not in results:
                results[code] = estimate(ramp, ramp_recipe, copy, vtrip, code, groups)
    return code, vtrip, results


def main():
    env = os.environ
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    try:
        code, vtrip, results = run(os.getcwd(), header, env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                                   env["SIGNOFF_TEMP"])
    except (ngspice.SimulationError, noise.NoiseError, trim.TrimError) as error:
        print(f"jitter bench: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"vtrip_v = {vtrip:.6f}")
    for suffix, result in (("", results[code]), (f"_code{REFERENCE_CODE}", results[REFERENCE_CODE])):
        print(f"t_ramp{suffix}_ns = {result['ramp_s'] * 1e9:.5f}")
        print(f"slope{suffix}_v_per_ns = {result['slope'] * 1e-9:.6f}")
        print(f"noise_band{suffix}_uv = {result['band_v'] * 1e6:.3f}")
        print(f"noise_window{suffix}_uv = {result['window_v'] * 1e6:.3f}")
        print(f"window_moves{suffix}_pct = {result['moved'] * 100:.3g}")
        print(f"resistor_share{suffix}_pct = {result['share'] * 100:.5g}")
        print(f"rms_band{suffix}_ps = {result['rms_band_s'] * 1e12:.5f}")
        print(f"rms_window{suffix}_ps = {result['rms_window_s'] * 1e12:.5f}")
        print(f"rms{suffix}_ps = {result['rms_s'] * 1e12:.5f}")
    # the noise power by device group at the trimmed code, in each integral
    for group in noise.GROUPS:
        band, window = results[code]["split"][group]
        print(f"share_band_{group}_pct = {band * 100:.4g}")
        print(f"share_window_{group}_pct = {window * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
