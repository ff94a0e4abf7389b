import numpy as np
import pytest

from legtdc.line import LSB, PERIOD, line_delays, lock_time, phase_errors, settled_error, stage_delays
from legtdc.waves import WaveError

STEP = 5e-12
VDD = 1.8
RAMP = 60e-12


def from_edges(time, falls, rises):
    """A wave that starts high and crosses VDD/2 exactly at each listed fall and rise."""
    def steps(edges):
        edges = np.asarray(edges)
        return np.clip((time[:, None] - edges[None, :]) / RAMP + 0.5, 0, 1).sum(axis=1)
    return VDD * (1 - steps(falls) + steps(rises))


def empty_line(d_rise, d_fall, periods=40, first_fall=25e-9):
    """tap0 and tap 16 of a line that is empty until tap0's first falling edge."""
    time = np.arange(0, first_fall + (periods + 1) * PERIOD, STEP)
    falls = first_fall + PERIOD * np.arange(periods)
    rises = falls + PERIOD / 2
    tap0 = from_edges(time, falls, rises)
    tap16 = from_edges(time, falls + d_fall, rises + d_rise)
    return time, tap0, tap16


def test_delays_count_from_the_empty_line():
    time, tap0, tap16 = empty_line(5.1e-9, 4.95e-9)
    (t_rise, d_rise), (t_fall, d_fall) = line_delays(time, tap0, tap16, VDD / 2, 20e-9)
    assert d_rise == pytest.approx(np.full(len(d_rise), 5.1e-9), abs=1e-12)
    assert d_fall == pytest.approx(np.full(len(d_fall), 4.95e-9), abs=1e-12)
    assert t_fall[0] == pytest.approx(25e-9, abs=1e-12)


def test_phase_error_is_mean_of_rise_and_fall_minus_half_period():
    time, tap0, tap16 = empty_line(5.1e-9, 4.95e-9)
    _, errors = phase_errors(time, tap0, tap16, VDD / 2, 20e-9)
    assert errors == pytest.approx(np.full(len(errors), 25e-12), abs=1e-12)
    time, tap0, tap16 = empty_line(4.9e-9, 4.95e-9)
    _, early = phase_errors(time, tap0, tap16, VDD / 2, 20e-9)
    assert early == pytest.approx(np.full(len(early), -75e-12), abs=1e-12)


def test_a_line_at_one_and_a_half_periods_reads_fifteen_nanoseconds():
    # read modulo a period this line would be 25 ps late and pass
    time, tap0, tap16 = empty_line(15.03e-9, 15.02e-9)
    _, errors = phase_errors(time, tap0, tap16, VDD / 2, 20e-9)
    assert settled_error(errors) == pytest.approx(10.025e-9, abs=1e-12)
    assert abs(settled_error(errors)) > 60e-12


def test_a_running_line_is_refused():
    time, tap0, tap16 = empty_line(5e-9, 5e-9)
    # opened after the first tap0 fall and before tap 16 follows, the two differ
    with pytest.raises(WaveError):
        line_delays(time, tap0, tap16, VDD / 2, 27e-9)


def test_an_open_outside_the_record_is_refused():
    time, tap0, tap16 = empty_line(5e-9, 5e-9)
    with pytest.raises(WaveError):
        line_delays(time, tap0, tap16, VDD / 2, time[-1] + 1e-9)


def test_a_silent_tap16_fails():
    time, tap0, _ = empty_line(5e-9, 5e-9)
    with pytest.raises(WaveError):
        phase_errors(time, tap0, np.full_like(time, VDD), VDD / 2, 20e-9)


def test_settled_error_is_the_worst_of_the_last_periods_in_either_order():
    errors = np.concatenate([np.full(30, 900e-12), np.full(20, 5e-12)])
    late, early = errors.copy(), errors.copy()
    late[-3], late[-7] = 40e-12, -20e-12
    early[-3], early[-7] = 20e-12, -40e-12
    assert settled_error(late) == pytest.approx(40e-12)
    assert settled_error(early) == pytest.approx(-40e-12)
    # the early misses before the last 20 periods do not count
    assert settled_error(errors) == pytest.approx(5e-12)
    with pytest.raises(WaveError):
        settled_error(errors[:19])


def test_lock_time_counts_from_enable_to_the_last_miss():
    times = np.arange(10) * 10e-9
    errors = np.array([500, 300, 100, 70, 50, 20, -65, 30, 10, 5]) * 1e-12
    assert lock_time(times, errors, 2e-9, 60e-12) == pytest.approx(70e-9 - 2e-9)
    assert lock_time(times, np.full(10, 10e-12), 0, 60e-12) == pytest.approx(0)
    assert np.isnan(lock_time(times, np.append(errors[:-1], 100e-12), 0, 60e-12))


def square(time, delay_rise, delay_fall, invert=False):
    phase_r = np.mod(time - delay_rise, PERIOD)
    high = phase_r < (PERIOD / 2 + delay_fall - delay_rise)
    wave = np.where(high, VDD, 0.0)
    return VDD - wave if invert else wave


def test_stage_delays_follow_each_tap():
    time = np.arange(0, 100e-9, 2e-12)
    kernel = np.ones(25) / 25
    rise_delay, fall_delay = 320e-12, 300e-12
    taps, at_r, at_f = [], 1e-9, 1e-9
    for k in range(3):
        taps.append(np.convolve(square(time, at_r, at_f, invert=bool(k % 2)), kernel, mode="same"))
        # a stage fed a rising edge makes a falling one, delayed by fall_delay
        if k % 2 == 0:
            at_r, at_f = at_r + fall_delay, at_f + rise_delay
        else:
            at_r, at_f = at_r + rise_delay, at_f + fall_delay
    rise, fall = stage_delays(time, taps, VDD / 2, 20e-9)
    assert rise == pytest.approx([rise_delay] * 2, abs=3e-12)
    assert fall == pytest.approx([fall_delay] * 2, abs=3e-12)
    assert LSB == pytest.approx(312.5e-12)
