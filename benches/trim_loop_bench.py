"""Trim loop bench: the trim search closed on the macro in one co-simulation, beside the Python procedure.

signoff runs this once per corner, at the corner's own supply and temperature. The state
machine runs in Icarus inside ngspice, the sampler is the kit's flip-flop at transistor level.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import ngspice, trim_bench, waveform
from delaygen import trim

TEMPLATE = "benches/trim_loop.sp"
SAMPLER_STAND_IN = "benches/trim_loop_sampler.sv"
SEARCH = "rtl/trim_search.sv"
CELLS_SCRIPT = "benches/trim_loop_cells.tcl"
CELL_PORTS = {"sky130_fd_sc_hd__dfrtp_1": "CLK D RESET_B VGND VNB VPB VPWR Q",
              "sky130_fd_sc_hd__clkbuf_8": "A VGND VNB VPB VPWR X"}
TRIM_PINS = ["v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
RECORD = "trim_loop.dat"


def tool(command, folder, log_name, what):
    """Run a tool in folder with its output in a log there; fail with the log's tail."""
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                timeout=600)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read()[-2000:]
        raise ngspice.SimulationError(f"{what} failed (exit {result.returncode}), see {log_path}:\n{tail}")


def compile_search(root, folder):
    """The state machine, with the stand-in in the sampler's place, compiled into folder."""
    tool(["iverilog", "-g2012", "-o", "trim_search.vvp", "-s", "trim_search",
          os.path.join(root, SAMPLER_STAND_IN), os.path.join(root, SEARCH)], folder, "iverilog.log",
         "compiling the trim search")


def extract_cells(root, folder):
    """Paths of the sampler's kit cells, extracted into folder, each with the ports the deck expects."""
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    tool(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, os.path.join(root, CELLS_SCRIPT)], folder,
         "kit_cells.log", "extracting the sampler cells")
    paths = []
    for cell, ports in CELL_PORTS.items():
        path = os.path.join(folder, cell + ".spice")
        try:
            with open(path) as handle:
                lines = [line.split() for line in handle if line.lower().startswith(".subckt")]
        except OSError as error:
            raise ngspice.SimulationError(f"no extracted {cell}: {error}") from None
        if [line[1:] for line in lines] != [[cell, *ports.split()]]:
            raise ngspice.SimulationError(f"{path} does not define {cell} with the ports {ports}")
        paths.append(path)
    return paths


def loop_deck(template, header, netlist, cells, root, top_given):
    """The loop's deck: title, the run's header, the macro, the sampler cells and the bench."""
    title, body = template.split("\n", 1)
    body = body.replace("$ROOT", root)
    if top_given:
        body, count = trim_bench.TOP_INCLUDE.subn("", body)
        if count != 1:
            raise ngspice.SimulationError(f"{TEMPLATE} must include spice/delay_generator.spice exactly once")
    return "\n".join([title, header, f".include {netlist}", *(f".include {path}" for path in cells), body])


def run_loop(root, header, netlist, folder, temp, top_given):
    compile_search(root, folder)
    cells = extract_cells(root, folder)
    with open(os.path.join(root, TEMPLATE)) as handle:
        deck = loop_deck(handle.read(), header, netlist, cells, root, top_given)
    deck_path = os.path.join(folder, "trim_loop.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    record = os.path.join(folder, RECORD)
    if os.path.exists(record):
        os.remove(record)
    text = ngspice.run(deck_path, os.path.join(folder, "trim_loop.log"), cwd=folder)
    trim_bench.check_temperature(text, temp, "trim loop")
    columns = ["time", "v(trig)", "v(out)", "v(start)", "v(done)", *TRIM_PINS, "v(vdd)"]
    table = waveform.read_table(record, columns)
    return waveform.loop_figures(table["time"], table["v(trig)"], table["v(out)"], table["v(start)"],
                                 table["v(done)"], [table[pin] for pin in TRIM_PINS], float(table["v(vdd)"][0]))


def run(root, header, netlist, folder, vdd, temp):
    """The loop's figures and the Python procedure's code and delay, on one netlist at one condition."""
    context = trim_bench.bench_context(root, header, netlist, folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        procedure = pool.submit(trim_bench.trim_and_measure, context, vdd, temp, vdd, temp, "trim_procedure")
        figures = run_loop(root, header, netlist, folder, temp, context["top_given"])
        code, _, _, _, delay = procedure.result()
    figures.update(python_code=code, python_delay_ns=delay, code_difference=abs(figures["code"] - code))
    return figures


def main():
    env = os.environ
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    try:
        figures = run(os.getcwd(), header, env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env["SIGNOFF_VDD"],
                      env["SIGNOFF_TEMP"])
    except (ngspice.SimulationError, waveform.WaveformError, trim.TrimError, subprocess.TimeoutExpired) as error:
        print(f"trim loop bench: {error}", file=sys.stderr)
        return 1
    for name in ("code", "delay_ns", "triggers", "python_code", "python_delay_ns", "code_difference"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
