"""Line delays and phase error measured on the taps of the delay-locked line."""

import numpy as np

from .waves import WaveError, crossings, next_after

PERIOD = 10e-9
LSB = PERIOD / 32


def line_delays(time, tap0, tap16, level):
    """Rising and falling line delays, tap0 to tap 16, each with the time of the tap0 edge that launched it.

    Tap 16 has tap0's polarity. Each tap0 edge is paired with the next tap 16 edge of the same sense,
    which is the one it launched while the line is shorter than one period.
    """
    rising = crossings(time, tap0, level, True)
    falling = crossings(time, tap0, level, False)
    d_rise = next_after(crossings(time, tap16, level, True), rising) - rising
    d_fall = next_after(crossings(time, tap16, level, False), falling) - falling
    keep_r, keep_f = np.isfinite(d_rise), np.isfinite(d_fall)
    return (rising[keep_r], d_rise[keep_r]), (falling[keep_f], d_fall[keep_f])


def phase_errors(time, tap0, tap16, level):
    """Per period: time of the tap0 rising edge, and the mean of rising and falling line delays minus T/2."""
    (t_rise, d_rise), (t_fall, d_fall) = line_delays(time, tap0, tap16, level)
    if len(t_rise) == 0 or len(t_fall) == 0:
        raise WaveError("the line has no complete edge at tap 16")
    # each rising delay pairs with the falling delay of the tap0 falling edge that follows it
    index = np.searchsorted(t_fall, t_rise, side="right")
    inside = index < len(t_fall)
    mean = 0.5 * (d_rise[inside] + d_fall[index[inside]])
    return t_rise[inside], mean - PERIOD / 2


def lock_time(times, errors, enable, limit):
    """Time from enable until the phase error stays within limit; nan if it never does by the end."""
    times, errors = np.asarray(times), np.asarray(errors)
    if len(errors) == 0:
        raise WaveError("no phase error to judge lock by")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if len(outside) == 0:
        return times[0] - enable
    last = outside[-1]
    if last == len(errors) - 1:
        return np.nan
    return times[last + 1] - enable


def stage_delays(time, taps, level, start):
    """Mean delay of each stage after start, for its output rising and falling.

    taps holds tap0 to tap N in line order; odd taps are inverted, so a rising edge at tap k-1
    gives a falling one at tap k.
    """
    rise, fall = [], []
    for k in range(1, len(taps)):
        before_r = crossings(time, taps[k - 1], level, True)
        before_f = crossings(time, taps[k - 1], level, False)
        before_r, before_f = before_r[before_r > start], before_f[before_f > start]
        out_f = next_after(crossings(time, taps[k], level, False), before_r) - before_r
        out_r = next_after(crossings(time, taps[k], level, True), before_f) - before_f
        if not (np.isfinite(out_f).any() and np.isfinite(out_r).any()):
            raise WaveError(f"stage {k} has no edge after {start:.3g} s")
        rise.append(np.nanmean(out_r))
        fall.append(np.nanmean(out_f))
    return np.array(rise), np.array(fall)
