"""Post script of the drawn core's bench: `python3 -m legtdc.core`."""

import os
import sys

import numpy as np

from .waves import WaveError, crossings, next_after, read_numbers, read_table, require_positive, run_post

STAGES = 16
TAPS = [f"v(tap{k})" for k in range(STAGES + 1)]
# a stage's output edge is looked for within this time of its input edge
LONGEST_STAGE = 2e-9


def read_point(path):
    """Supply and settling time that the deck wrote beside the tap table."""
    return require_positive(path, read_numbers(path), ("supply", "start"))


def stage_delays(time, taps, level, start):
    """Mean rising-output and falling-output delay of each stage, from edges after start.

    Stage k drives tap k from tap k-1 and inverts, so its output falls after its input rises.
    """
    rise, fall = [], []
    for k in range(1, len(taps)):
        sense = []
        for output_rising in (True, False):
            inputs = crossings(time, taps[k - 1], level, not output_rising)
            inputs = inputs[inputs > start]
            outputs = next_after(crossings(time, taps[k], level, output_rising), inputs) - inputs
            outputs = outputs[np.isfinite(outputs)]
            if len(outputs) == 0:
                raise WaveError(f"stage {k} has no {'rising' if output_rising else 'falling'} output "
                                f"after {start:.3g} s")
            if np.any(outputs > LONGEST_STAGE):
                raise WaveError(f"stage {k}: an output edge comes {outputs.max():.3g} s after its input")
            sense.append(outputs.mean())
        rise.append(sense[0])
        fall.append(sense[1])
    return np.array(rise), np.array(fall)


def spread_pct(rise, fall):
    """Largest difference of one stage's delay (mean of rise and fall) from the mean, in percent."""
    stage = 0.5 * (np.asarray(rise) + np.asarray(fall))
    mean = stage.mean()
    return 100 * np.max(np.abs(stage - mean)) / mean, stage


def figures(folder):
    point = read_point(os.path.join(folder, "core_point.txt"))
    table = read_table(os.path.join(folder, "core_taps.txt"), ["time"] + TAPS)
    taps = [table[name] for name in TAPS]
    rise, fall = stage_delays(table["time"], taps, point["supply"] / 2, point["start"])
    spread, stage = spread_pct(rise, fall)
    return {"stage_mean_ps": stage.mean() * 1e12,
            "stage_fastest_ps": stage.min() * 1e12,
            "stage_slowest_ps": stage.max() * 1e12,
            "stage_skew_ps": (rise - fall).mean() * 1e12,
            "stage_spread_pct": spread}


def main():
    return run_post("core", figures)


if __name__ == "__main__":
    sys.exit(main())
