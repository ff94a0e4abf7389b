"""Line delays and phase error measured on the taps of the delay-locked line."""

import numpy as np

from .waves import WaveError, crossings, next_after

PERIOD = 10e-9
LSB = PERIOD / 32
SETTLED_PERIODS = 20


def line_delays(time, tap0, tap16, level, opened):
    """Rising and falling line delays, tap0 to tap 16, each with the time of the tap0 edge that launched it.

    Tap 16 has tap0's polarity. The line must be empty at `opened` (before the line input opens), so
    the k-th tap 16 edge of each sense after it belongs to the k-th tap0 edge of that sense. A line
    held at 1.5 periods then reads 15 ns rather than 5 ns.
    """
    time = np.asarray(time, float)
    if not time[0] <= opened < time[-1]:
        raise WaveError(f"the line opens at {opened:.4g} s, outside the record")
    before0, before16 = np.interp(opened, time, tap0) > level, np.interp(opened, time, tap16) > level
    if before0 != before16:
        raise WaveError("tap0 and tap 16 differ when the line opens, so the line is not empty")
    delays = []
    for rising in (True, False):
        launched = crossings(time, tap0, level, rising)
        arrived = crossings(time, tap16, level, rising)
        launched, arrived = launched[launched > opened], arrived[arrived > opened]
        if len(arrived) > len(launched):
            raise WaveError(f"tap 16 has {len(arrived)} {'rising' if rising else 'falling'} edges "
                            f"after the line opens and tap0 only {len(launched)}")
        launched = launched[:len(arrived)]
        if np.any(arrived <= launched):
            raise WaveError("a tap 16 edge comes before the tap0 edge that launches it")
        delays.append((launched, arrived - launched))
    return delays[0], delays[1]


def phase_errors(time, tap0, tap16, level, opened):
    """Per period: time of the tap0 rising edge, and the mean of rising and falling line delays minus T/2."""
    (t_rise, d_rise), (t_fall, d_fall) = line_delays(time, tap0, tap16, level, opened)
    if len(t_rise) == 0 or len(t_fall) == 0:
        raise WaveError("the line has no complete edge at tap 16")
    # each rising delay pairs with the falling delay of the tap0 falling edge that follows it
    index = np.searchsorted(t_fall, t_rise, side="right")
    inside = index < len(t_fall)
    mean = 0.5 * (d_rise[inside] + d_fall[index[inside]])
    return t_rise[inside], mean - PERIOD / 2


def settled_error(errors, periods=SETTLED_PERIODS):
    """The worst phase error, sign kept, over the last periods of a run."""
    errors = np.asarray(errors, float)
    if len(errors) < periods:
        raise WaveError(f"only {len(errors)} periods reached tap 16, {periods} are judged")
    last = errors[-periods:]
    return float(last[np.argmax(np.abs(last))])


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
