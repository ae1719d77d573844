"""Model bench: block benches, the delay model, and the trimmed transistors at one corner.

signoff runs this once per corner. It trims the drawn macro's extraction with the production
procedure, evaluates the model at that same code, and prints the model's error against it.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import ngspice, trim_bench
from delaygen import model, trim

CODES = range(32)
CAP_CODES = (0, 16, 31)
RAMP_POINTS = [k * 0.025 for k in range(45)]
IOUT_POINTS = [0.40 + k * 0.05 for k in range(27)]
SENSE_OHMS = 1e3
LAG_T0 = 3e-9
TOP = "spice/delay_generator.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", re.M | re.S | re.I)
TABLE_LINE = re.compile(r"^\s*([a-z]+)(?:_(\d+))?\s*=\s*(\S+)\s+(\S+)\s*$")


class BenchError(Exception):
    pass


# top-level wiring

def subcircuits(text):
    return {name.lower(): (ports.split(), body) for name, ports, body in SUBCKT.findall(text)}


def net_capacitance(body, net):
    """Sum of the capacitors that touch a net, each counted as if to ground."""
    total = 0.0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc" and net in (fields[1].lower(), fields[2].lower()):
            try:
                total += float(fields[3])
            except ValueError:
                raise BenchError(f"capacitor value {fields[3]!r} is not a plain number") from None
    return total


def wire_loads(netlist_text, top_text):
    """Capacitance of each net between the leaves that the drawn macro adds to its leaves' own."""
    cells = subcircuits(netlist_text)
    if "delay_generator" not in cells:
        raise BenchError("the netlist holds no drawn macro (delay_generator) to take the wiring from")
    _, flat = cells["delay_generator"]
    _, top_body = subcircuits(top_text)["delay_generator"]
    leaf_share = {}
    for line in top_body.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        ports, body = cells[fields[-1].lower()]
        for net, port in zip(fields[1:-1], ports):
            share = leaf_share.setdefault(net.lower(), [])
            share.append(net_capacitance(body, port.lower()))
    wires = {}
    for net, shares in leaf_share.items():
        if len(shares) < 2 or net in ("vdd", "vss"):
            continue
        extra = net_capacitance(flat, net) - sum(shares)
        if extra < -0.5e-15:
            raise BenchError(f"{net}: the macro holds {extra * 1e15:.2f} fF less than its leaves")
        wires[net] = max(extra, 0.0)
    return wires


def wire_lines(wires, nets):
    """Capacitors for the wire loads, as {bench net: macro net}."""
    missing = sorted(set(nets.values()) - set(wires))
    if missing:
        raise BenchError(f"no wire load for {', '.join(missing)}")
    return "\n".join(f"CW{bench.upper()} {bench} 0 {wires[macro]:.4g}" for bench, macro in nets.items())


# decks

def with_params(body, **values):
    """Replace the template's one .param line, which must name exactly these parameters."""
    lines = [line for line in body.splitlines() if line.lower().startswith(".param ")]
    if len(lines) != 1:
        raise BenchError("a model deck must hold exactly one .param line")
    names = {item.split("=")[0] for item in lines[0].split()[1:]}
    if names != set(values):
        raise BenchError(f"the deck's parameters {sorted(names)} are not {sorted(values)}")
    line = ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return body.replace(lines[0], line, 1)


class Runner:
    def __init__(self, root, header, netlist, folder):
        self.root, self.header, self.netlist, self.folder = root, header, netlist, folder

    def run(self, name, template, fill=None, **params):
        with open(os.path.join(self.root, "benches/model", template)) as handle:
            title, body = handle.read().split("\n", 1)
        for key, value in (fill or {}).items():
            body = body.replace(f"@{key}@", value)
        if "@" in re.sub(r"^\*.*$", "", body, flags=re.M):
            raise BenchError(f"{template}: a placeholder is left unfilled")
        if params:
            body = with_params(body, **params)
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as deck:
            deck.write("\n".join([title, self.header, f".include {self.netlist}", body]))
        return ngspice.run(path, os.path.join(self.folder, name + ".log"), cwd=self.folder)


# levels and capacitance decks

def read_levels(text):
    """Per-code dump level, IOUT at the start, current at the mean ramp voltage and IOUT at the trip."""
    parts = ("vdump", "vstart", "current", "vfinal")
    try:
        figures = ngspice.read_figures(text, [f"{part}_{code}" for code in CODES for part in parts])
    except ngspice.SimulationError as error:
        raise BenchError(f"levels: {error}") from None
    return {code: {part: figures[f"{part}_{code}"] for part in parts} for code in CODES}


def read_capacitance(text, name, count):
    """A capacitance table printed as 'name = volts farads' lines, sorted by voltage."""
    table = []
    for line in text.splitlines():
        match = TABLE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                table.append((float(match.group(3)), float(match.group(4))))
            except ValueError:
                raise BenchError(f"garbled capacitance line {line.strip()!r}") from None
    if len(table) != count:
        raise BenchError(f"{len(table)} points of {name}, expected {count}")
    return model.checked_table(table)


def read_spectrum(path):
    """Frequency and noise voltage density columns that wrdata writes."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    try:
        spectrum = [(float(row[0]), float(row[1])) for row in rows if len(row) == 2]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if len(spectrum) != len(rows) or len(spectrum) < 2:
        raise BenchError(f"{path}: not two columns of frequency and density")
    return spectrum


# the model at every code

def evaluate(vdd, temp, levels, starts, lags, noise_code, spectrum):
    vtrip = levels["vtrip"]
    cramp = levels["cramp"]
    start_points = sorted(starts.items())
    lag_fits = [model.fit_inverse_sqrt([(slope, parts[k]) for slope, parts in lags]) for k in range(3)]
    q_ramp = model.ramp_charge(cramp, vdd, vtrip)
    results = {}
    for code in CODES:
        level = levels["codes"][code]
        node = model.table_at_code(levels["cnode"], code)
        iout = model.table_at_code(levels["ciout"], code)
        q_iout = model.iout_charge(node, cramp, iout, vdd, vtrip, level["vdump"], level["vstart"])
        c_trip = model.interpolate(node, vtrip)
        slope = level["current"] / c_trip
        t_lag, t_latch, t_shaper = (model.inverse_sqrt(fit, slope) for fit in lag_fits)
        t_start = model.quadratic_through(start_points, code)
        results[code] = dict(
            current=level["current"], q_ramp=q_ramp, q_iout=q_iout, slope=slope, t_start=t_start,
            t_ramp=model.ramp_time(q_ramp, q_iout, level["current"]), t_lag=t_lag, t_latch=t_latch,
            t_shaper=t_shaper, c_trip=c_trip, c_precharge=model.interpolate(node, vdd),
            delay=model.delay(t_start, q_ramp, q_iout, level["current"], t_lag, t_latch, t_shaper),
            short_delay=model.delay(t_start, q_ramp, 0.0, level["current"], t_lag, t_latch, t_shaper))

    # the sense resistor turns the mirror's current noise into volts
    chosen = results[noise_code]
    density = [(frequency, (volts / SENSE_OHMS) ** 2) for frequency, volts in spectrum]
    variance = model.integrated_charge_noise(density, chosen["t_ramp"])
    chosen["jitter"] = model.jitter(variance, chosen["current"], temp, chosen["c_precharge"], chosen["slope"])
    return results


def block_figures(runner, wires, vdd):
    """Trip point, then levels and capacitance, then the start and lag benches at three codes."""
    pool = ThreadPoolExecutor(max_workers=4)
    with pool:
        trip_text = runner.run("trip_point", "trip_point.sp", {"WIRES": wire_lines(wires, {"trip": "trip"})})
        try:
            vtrip = ngspice.read_figures(trip_text, ["vtrip_v"])["vtrip_v"]
        except ngspice.SimulationError as error:
            raise BenchError(f"trip point: {error}") from None
        ramp_points = " ".join(f"{volts:.3f}" for volts in RAMP_POINTS)
        iout_points = " ".join(f"{volts:.3f}" for volts in IOUT_POINTS)
        node_wires = wire_lines(wires, {"ramp": "ramp", "iout": "iout"})
        levels_job = pool.submit(runner.run, "levels", "levels.sp", dict(
            WIRES=node_wires, CODES=" ".join(str(code) for code in CODES), VTRIP=f"{vtrip:.5f}",
            VMEAN=f"{(vdd + vtrip) / 2:.5f}"))
        ramp_job = pool.submit(runner.run, "cap_ramp", "cap_ramp.sp",
                               {"WIRES": wire_lines(wires, {"ramp": "ramp"}), "POINTS": ramp_points})
        node_jobs = {code: pool.submit(runner.run, f"cap_node_code{code:02d}", "cap_node.sp",
                                       {"WIRES": node_wires, "POINTS": ramp_points}, code=code)
                     for code in CAP_CODES}
        iout_jobs = {code: pool.submit(runner.run, f"cap_iout_code{code:02d}", "cap_iout.sp",
                                       {"WIRES": wire_lines(wires, {"iout": "iout"}), "POINTS": iout_points},
                                       code=code)
                     for code in CAP_CODES}
        levels = {"vtrip": vtrip, "codes": read_levels(levels_job.result()),
                  "cramp": read_capacitance(ramp_job.result(), "cramp", len(RAMP_POINTS)),
                  "cnode": {code: read_capacitance(job.result(), "cnode", len(RAMP_POINTS))
                            for code, job in node_jobs.items()},
                  "ciout": {code: read_capacitance(job.result(), "ciout", len(IOUT_POINTS))
                            for code, job in iout_jobs.items()}}
        cramp = levels["cramp"]
        start_wires = wire_lines(wires, {net: net for net in ("ramp", "iout", "pre_b", "dis", "dis_b", "latched")})
        lag_wires = wire_lines(wires, {net: net for net in ("ramp", "trip", "pre_b", "dis", "dis_b", "latched")})

        def start(code):
            text = runner.run(f"start_code{code:02d}", "start.sp", {"WIRES": start_wires}, code=code)
            figures = ngspice.read_figures(text, ["trig_s", "mark_s", "iout_mark_v", "mark_v"])
            level = levels["codes"][code]
            return model.start_time(levels["cnode"][code], levels["ciout"][code], vdd, level["vdump"],
                                    figures["mark_v"], figures["iout_mark_v"], level["current"], figures["trig_s"],
                                    figures["mark_s"])

        # CX makes the lag bench's capacitance at the trip point the discharging node's
        def lag(code):
            level = levels["codes"][code]
            node_c = model.interpolate(levels["cnode"][code], vtrip)
            cx = node_c - model.interpolate(cramp, vtrip)
            text = runner.run(f"lag_code{code:02d}", "lag.sp", {"WIRES": lag_wires}, itest=level["current"],
                              cx=cx, t0=LAG_T0)
            figures = ngspice.read_figures(text, ["trip_s", "latched_s", "out_s"])
            parts = model.lag_times(cramp, cx, vdd, vtrip, level["current"], LAG_T0, figures["trip_s"],
                                    figures["latched_s"], figures["out_s"])
            return level["current"] / node_c, parts

        start_jobs = {code: pool.submit(start, code) for code in CAP_CODES}
        lag_jobs = [pool.submit(lag, code) for code in CAP_CODES]
        starts = {code: job.result() for code, job in start_jobs.items()}
        lags = [job.result() for job in lag_jobs]
    return levels, starts, lags


def main():
    env = os.environ
    root = os.getcwd()
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    folder = env["SIGNOFF_DIR"]
    netlist = env["SIGNOFF_NETLIST"]
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    runner = Runner(root, header, netlist, folder)

    try:
        with open(netlist) as handle, open(os.path.join(root, TOP)) as top:
            wires = wire_loads(handle.read(), top.read())
        # the production trim on the drawn macro at the corner's own condition, beside the blocks
        context = trim_bench.bench_context(root, header, netlist, folder)
        own_vdd, own_temp = env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]
        with ThreadPoolExecutor(max_workers=2) as pool:
            trimmed = pool.submit(trim_bench.trim_and_measure, context, own_vdd, own_temp, own_vdd, own_temp)
            blocks = pool.submit(block_figures, runner, wires, vdd)
            code, _, _, _, macro_ns = trimmed.result()
            levels, starts, lags = blocks.result()

        # mirror noise at the trimmed code, IOUT at its level while the switch is saturated
        runner.run("noise", "noise.sp", code=code, vout=levels["codes"][code]["vstart"])
        spectrum = read_spectrum(os.path.join(folder, "noise_spectrum"))
        results = evaluate(vdd, temp, levels, starts, lags, code, spectrum)
    except (BenchError, model.ModelError, ngspice.SimulationError, trim.TrimError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    chosen = results[code]
    model_ns = chosen["delay"] * 1e9
    error_pct = abs(model_ns - macro_ns) / macro_ns * 100
    short_pct = (chosen["short_delay"] * 1e9 - macro_ns) / macro_ns * 100
    for net, farads in sorted(wires.items()):
        print(f"wire_{net}_ff = {farads * 1e15:.3f}")
    print(f"vtrip_v = {levels['vtrip']:.4f}")
    for code_k in CODES:
        result = results[code_k]
        print(f"delay_code{code_k:02d}_ns = {result['delay'] * 1e9:.4f}")
        print(f"current_code{code_k:02d}_ua = {result['current'] * 1e6:.4f}")
        print(f"charge_code{code_k:02d}_fc = {(result['q_ramp'] + result['q_iout']) * 1e15:.3f}")
    print(f"c_trip_ff = {chosen['c_trip'] * 1e15:.2f}")
    print(f"code = {code}")
    print(f"current_ua = {chosen['current'] * 1e6:.4f}")
    print(f"q_ramp_fc = {chosen['q_ramp'] * 1e15:.3f}")
    print(f"q_iout_fc = {chosen['q_iout'] * 1e15:.3f}")
    print(f"slope_v_per_ns = {chosen['slope'] * 1e-9:.4f}")
    for part in ("t_start", "t_ramp", "t_lag", "t_latch", "t_shaper"):
        print(f"{part}_ps = {chosen[part] * 1e12:.1f}")
    print(f"jitter_ps = {chosen['jitter'] * 1e12:.3f}")
    print(f"model_ns = {model_ns:.4f}")
    print(f"transistors_ns = {macro_ns:.4f}")
    print(f"error_without_iout_pct = {short_pct:.3f}")
    print(f"error_pct = {error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
