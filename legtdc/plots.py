"""Plots for the README from one run of the whole-circuit bench.

    python3 -m legtdc.plots build/signoff/legtdc.sim.top/spec/top/tt doc
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .line import LSB, phase_errors, stage_delays  # noqa: E402
from .top import COLUMNS, IDLE_PERIODS, PERIOD, TAPS  # noqa: E402
from .waves import crossings, read_table  # noqa: E402


def lock_plot(table, path, note):
    time, level = table["time"], float(np.median(table["vdd"])) / 2
    enable = crossings(time, table["en"], level, True)[0]
    when, errors = phase_errors(time, table["tap0"], table["tap16"], level, enable)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot((when - enable) * 1e9, errors * 1e12, ".-", markersize=3)
    axis.axhspan(-60, 60, color="0.9", label="+-60 ps")
    axis.set_xlabel("time from EN (ns)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(f"DLL lock from reset, {note}", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def stage_plot(table, path, note):
    time, level = table["time"], float(np.median(table["vdd"])) / 2
    rise, fall = stage_delays(time, [table[name] for name in TAPS], level, time[-1] - IDLE_PERIODS * PERIOD)
    stages = np.arange(1, len(rise) + 1)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(stages, rise * 1e12, "o-", label="output rising")
    axis.plot(stages, fall * 1e12, "s-", label="output falling")
    axis.axhline(LSB * 1e12, color="0.5", linestyle="--", label="312.5 ps")
    axis.set_xlabel("stage")
    axis.set_ylabel("delay (ps)")
    axis.set_title(f"Stage delays at lock, {note}", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    table = read_table(run / "top.txt", COLUMNS)
    note = f"schematic, {run.name}"
    lock_plot(table, out / "top_lock.png", note)
    stage_plot(table, out / "top_stages.png", note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
