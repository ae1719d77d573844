"""Draw the datasheet's delay-against-code plot from a sign-off run's logs.

    python3 doc/figures/datasheet_plots.py build/signoff/delay_generator/spec doc/figures/delay_vs_code.png

The extracted macro's delays come from the code sweep's run.log at each corner, the model's from
the model bench's command.log, and the trimmed codes from the same logs.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from benches import ngspice, waveform  # noqa: E402
from delaygen import model_tables  # noqa: E402

COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red", "sf": "tab:green", "fs": "tab:purple"}


def read(path):
    with open(path) as handle:
        return handle.read()


def main(argv):
    if len(argv) != 2:
        print("usage: datasheet_plots.py SIGNOFF_SPEC_FOLDER OUTPUT_PNG", file=sys.stderr)
        return 2
    spec, output = argv
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    codes = list(range(32))
    for corner in model_tables.CORNERS:
        colour = COLOURS[corner]
        sweep = waveform.read_sweep(read(os.path.join(spec, "code_sweep", corner, "run.log")))
        model_log = read(os.path.join(spec, "model", corner, "command.log"))
        modelled = model_tables.read_table(model_log)
        chosen = int(ngspice.read_figures(model_log, ["code"])["code"])
        axes.plot(codes, sweep, "o", ms=3, color=colour, label=f"{corner} extracted")
        axes.plot(codes, modelled, "-", lw=1, color=colour, label=f"{corner} model")
        axes.plot([chosen], [sweep[chosen]], "s", ms=7, mfc="none", color=colour)
    axes.axhspan(4.9, 5.1, color="0.9", zorder=0)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("delay (ns)")
    axes.set_title("Delay against code at each corner's own supply and temperature", fontsize=10)
    axes.set_xlim(-1, 32)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
