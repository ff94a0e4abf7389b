"""Post script of the jitter bench: `python3 -m legtdc.jitter`."""

import math
import os
import sys

import numpy as np

from .waves import WaveError, read_numbers, read_table, require_positive, run_post

STAGES = 16
POINT_NAMES = ["stage_rise_ps", "stage_fall_ps", "charge_rise_ua", "charge_fall_ua",
               "charge_rise_own_ua", "charge_fall_own_ua"]


def read_point(path):
    """The `name = value` lines that the deck wrote about the locked stage."""
    found = read_numbers(path)
    require_positive(path, found, POINT_NAMES)
    return found


def read_spectrum(path):
    columns = read_table(path, ["frequency", "onoise_spectrum"])
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise WaveError(f"{path}: the frequencies do not rise from above zero")
    if np.any(density < 0):
        raise WaveError(f"{path}: a noise density is negative")
    return frequency, density


def edge_jitter(frequency, density, current, delay):
    """RMS time error of one edge whose node charges at current for delay, with noise current density.

    The charge error is the noise current integrated over the edge, so its spectrum is the
    density squared times delay^2 sinc^2(f delay), and the time error is that charge over the current.
    """
    weight = (delay * np.sinc(frequency * delay)) ** 2
    power = np.trapezoid(density ** 2 * weight, frequency)
    return math.sqrt(power) / current


def line_jitter(point, spectra):
    """Per-stage and last-tap jitter in seconds.

    spectra holds (frequency, density) for rise, fall, rise_own and fall_own. A stage's own noise is
    independent of the other stages', so 16 stages add in power. The bias noise is shared, and the
    stages charge one after another, so its share is integrated once over the whole line delay.
    Along the line, eight stages make a rising output and eight a falling one.
    """
    delay = {"rise": point["stage_rise_ps"] * 1e-12, "fall": point["stage_fall_ps"] * 1e-12}
    line = STAGES // 2 * (delay["rise"] + delay["fall"])
    own, total, shared = {}, {}, []
    for edge in ("rise", "fall"):
        frequency, density = spectra[edge]
        own_frequency, own_density = spectra[edge + "_own"]
        if len(own_frequency) != len(frequency) or not np.allclose(own_frequency, frequency):
            raise WaveError(f"the {edge} spectra are on different frequencies")
        current, own_current = point[f"charge_{edge}_ua"] * 1e-6, point[f"charge_{edge}_own_ua"] * 1e-6
        own[edge] = edge_jitter(frequency, own_density, own_current, delay[edge])
        total[edge] = edge_jitter(frequency, density, current, delay[edge])
        shared.append(np.clip(density ** 2 - own_density ** 2, 0, None) / current ** 2)
    bias = edge_jitter(frequency, np.sqrt(0.5 * (shared[0] + shared[1])), 1.0, line)
    own_power = STAGES // 2 * (own["rise"] ** 2 + own["fall"] ** 2)
    stage = math.sqrt(0.5 * (total["rise"] ** 2 + total["fall"] ** 2))
    return stage, math.sqrt(own_power + bias ** 2)


def figures(folder):
    point = read_point(os.path.join(folder, "jitter_point.txt"))
    spectra = {name: read_spectrum(os.path.join(folder, f"jitter_{name}.txt"))
               for name in ("rise", "fall", "rise_own", "fall_own")}
    stage, last = line_jitter(point, spectra)
    print("estimate from .noise at a mid-edge operating point, not a periodic noise analysis")
    return {"stage_jitter_ps": stage * 1e12, "last_tap_jitter_ps": last * 1e12}


def main():
    return run_post("jitter", figures)


if __name__ == "__main__":
    sys.exit(main())
