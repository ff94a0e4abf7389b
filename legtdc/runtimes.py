"""Wall time of every simulation in a signoff run folder: `python3 -m legtdc.runtimes FOLDER`.

Each run of a deck has its own folder holding run.sp, written when the run starts, and run.log
and post.log, written until it ends; a run's wall time is the last of those minus run.sp's. A
command bench's run goes from its command.log.cmd to its command.log. Every ngspice run uses one
thread, so the sum of the wall times is the run's CPU time in simulation (the logic bench runs
two Icarus processes side by side, a few seconds).
Prints one line per bench and corner (the samples of a corner summed, their count and longest
run beside), then the sum.
"""

import os
import sys
from collections import defaultdict


def run_times(root):
    """(group, bench, corner) -> list of wall seconds, for every run folder below root."""
    runs = defaultdict(list)
    for folder, _, files in os.walk(root):
        if "run.sp" in files:
            start = os.path.getmtime(os.path.join(folder, "run.sp"))
            ends = [os.path.getmtime(os.path.join(folder, name))
                    for name in ("run.log", "post.log") if name in files]
        elif "command.log.cmd" in files:
            start = os.path.getmtime(os.path.join(folder, "command.log.cmd"))
            ends = [os.path.getmtime(os.path.join(folder, name)) for name in ("command.log",) if name in files]
        else:
            continue
        if not ends:
            raise ValueError(f"{folder} has a run but no log")
        parts = os.path.relpath(folder, root).split(os.sep)
        if len(parts) < 2:
            raise ValueError(f"{folder} is not BENCH/CORNER under {root}")
        corner = parts[-1].split("_sample_")[0]
        runs[("/".join(parts[:-2]), parts[-2], corner)].append(max(ends) - start)
    return runs


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m legtdc.runtimes SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        runs = run_times(argv[1])
    except (OSError, ValueError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    if not runs:
        print(f"runtimes: no run folders under {argv[1]}", file=sys.stderr)
        return 1
    total = 0.0
    print("| group | bench | corner | runs | longest (min) | sum (min) |")
    print("|---|---|---|---|---|---|")
    for (group, bench, corner), times in sorted(runs.items()):
        total += sum(times)
        print(f"| {group} | {bench} | {corner} | {len(times)} | {max(times) / 60:.1f} "
              f"| {sum(times) / 60:.1f} |")
    print(f"\nsimulation CPU time: {total / 60:.0f} minutes in "
          f"{sum(len(t) for t in runs.values())} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
