"""Model over mismatch draws at one corner: runs the block mismatch samples, then the draws.

    python3 -m benches.model_mismatch MODEL_LOG SAMPLE_FOLDER [--samples 200] [--draws 10000]

MODEL_LOG is the model bench's command.log at the corner. SAMPLE_FOLDER is a trim bench folder of
one mismatch sample at that corner from a sign-off run; its header and netlist are reused with
other seeds.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import model_bench, ngspice
from delaygen import trim
from delaygen.mismatch_model import MismatchError, read_nominal, read_sample, summary

SEED = re.compile(r"^\.option seed=\d+\s*$", re.M)


def sample_deck(runner, folder, seed, vmean, wires):
    header = runner.header
    if not SEED.search(header) or ".param MC_MM_SWITCH=1" not in header:
        raise MismatchError("the sample header must be a mismatch sample's, with a seed option")
    sample = model_bench.Runner(runner.root, SEED.sub(f".option seed={seed}", header), runner.netlist, folder)
    text = sample.run(f"sample_{seed:04d}", "mismatch.sp", {"VMEAN": f"{vmean:.5f}", "WIRES": wires})
    return read_sample(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trimmed delay over mismatch draws from block samples and the model.")
    parser.add_argument("model_log", help="the model bench's command.log at the corner")
    parser.add_argument("sample_folder", help="a trim bench folder of one mismatch sample at the corner")
    parser.add_argument("--samples", type=int, default=200, help="block mismatch samples, seeds 1 upward")
    parser.add_argument("--draws", type=int, default=10000, help="draws of the fitted distribution")
    parser.add_argument("--jobs", type=int, default=4, help="block samples run side by side")
    parser.add_argument("--out", default="build/model_mismatch", help="folder for the block decks")
    args = parser.parse_args(argv)

    root = os.getcwd()
    os.makedirs(args.out, exist_ok=True)
    try:
        with open(args.model_log) as handle:
            nominal = read_nominal(handle.read())
        with open(os.path.join(args.sample_folder, "header.spice")) as handle:
            header = handle.read()
        netlist = os.path.join(os.path.abspath(args.sample_folder), "cells.spice")
        with open(netlist) as handle, open(os.path.join(root, model_bench.TOP)) as top:
            wires = model_bench.wire_lines(model_bench.wire_loads(handle.read(), top.read()),
                                           {"ramp": "ramp", "iout": "iout", "trip": "trip"})
        vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))
        runner = model_bench.Runner(root, header, netlist, os.path.abspath(args.out))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(sample_deck, runner, os.path.abspath(args.out), seed,
                                (vdd + nominal["vtrip"]) / 2, wires) for seed in range(1, args.samples + 1)]
            samples = [job.result() for job in jobs]
        result = summary(nominal, samples, args.draws)
    except (OSError, AttributeError, MismatchError, model_bench.BenchError, ngspice.SimulationError,
            trim.TrimError) as error:
        print(f"mismatch model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
