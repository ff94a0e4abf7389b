"""Post script of the capture bench: `python3 -m legtdc.capture`.

The deck leaves two runs, one with the data edges a little before the latest time that each sense
is still captured and one a little after it. The sampling offset of a sense is the data edge at the D pin, half
way between the two, less the clock pin's edge, so a negative offset means the data must arrive
before the clock pin switches.
"""

import os
import sys

import numpy as np

from .waves import WaveError, crossings, read_table, run_post

BRANCHES = [f"v(xbank.ck{k})" for k in range(4)]
QUERIES = [f"v(q{k})" for k in range(16)]
NAMES = ["time", "v(start)"] + BRANCHES + ["v(d0)", "v(d1)"] + QUERIES
# the two runs of the bisection must lie this close together
BRACKET = 10e-12


def second_edge(time, wave, level, rising, what):
    """The second crossing of a wave: the first START edge only stores the old data."""
    found = crossings(time, wave, level, rising)
    if len(found) != 2:
        raise WaveError(f"{what} crosses mid-rail {len(found)} times in that sense, not twice")
    return found[1]


def only_edge(time, wave, level, rising, what):
    found = crossings(time, wave, level, rising)
    if len(found) != 1:
        raise WaveError(f"{what} crosses mid-rail {len(found)} times in that sense, not once")
    return found[0]


def captured(columns, level):
    """How many of the eight flops of each sense hold the new data at the end of the run."""
    risen = sum(columns[QUERIES[k]][-1] > level for k in range(0, 16, 2))
    fallen = sum(columns[QUERIES[k]][-1] < level for k in range(1, 16, 2))
    return risen, fallen


def edges(columns):
    """START, clock pin (mean and spread over the four branches) and data edge times of one run."""
    time = columns["time"]
    level = 0.5 * float(np.max(columns["v(start)"]))
    if not level > 0:
        raise WaveError("START never rises")
    start = second_edge(time, columns["v(start)"], level, True, "START")
    branches = [second_edge(time, columns[name], level, True, name) for name in BRANCHES]
    rise = only_edge(time, columns["v(d0)"], level, True, "rising data")
    fall = only_edge(time, columns["v(d1)"], level, False, "falling data")
    return dict(start=start, clock=float(np.mean(branches)), skew=max(branches) - min(branches),
                rise=rise, fall=fall, level=level)


def capture_figures(early, late):
    """Figures from the run that captures both senses and the run just after, which misses both."""
    first, second = edges(early), edges(late)
    if min(captured(early, first["level"])) < 4:
        raise WaveError("the early run does not capture both data senses")
    if max(captured(late, second["level"])) >= 4:
        raise WaveError("the late run still captures a data sense, so the bisection did not bracket it")
    for sense in ("rise", "fall"):
        gap = second[sense] - first[sense]
        if not 0 < gap <= BRACKET:
            raise WaveError(f"the two {sense} runs are {gap * 1e12:.2f} ps apart, not within {BRACKET * 1e12:.0f} ps")
    clock = 0.5 * (first["clock"] + second["clock"])
    return dict(clock_delay_ps=(clock - 0.5 * (first["start"] + second["start"])) * 1e12,
                clock_skew_ps=max(first["skew"], second["skew"]) * 1e12,
                offset_rise_ps=(0.5 * (first["rise"] + second["rise"]) - clock) * 1e12,
                offset_fall_ps=(0.5 * (first["fall"] + second["fall"]) - clock) * 1e12)


def figures(folder):
    early = read_table(os.path.join(folder, "capture_early.txt"), NAMES)
    late = read_table(os.path.join(folder, "capture_late.txt"), NAMES)
    return capture_figures(early, late)


def main():
    return run_post("capture", figures)


if __name__ == "__main__":
    sys.exit(main())
