import numpy as np
import pytest

from legtdc import top
from legtdc.line import LSB, PERIOD, lock_time, phase_errors, stage_delays
from legtdc.waves import WaveError, crossings, read_table

STEP = 2e-12
VDD = 1.8


def square(time, delay_rise, delay_fall, invert=False):
    """A 100 MHz square wave whose rising edges come delay_rise after k*T and falling ones delay_fall after k*T + T/2."""
    phase_r = np.mod(time - delay_rise, PERIOD)
    high = phase_r < (PERIOD / 2 + delay_fall - delay_rise)
    wave = np.where(high, VDD, 0.0)
    return VDD - wave if invert else wave


def smooth(wave):
    kernel = np.ones(25) / 25
    return np.convolve(wave, kernel, mode="same")


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1e-9, 11)
    value = np.linspace(0, 1.8, 11)
    assert crossings(time, value, 0.9, True) == pytest.approx([0.5e-9])
    assert len(crossings(time, value, 0.9, False)) == 0


def test_phase_error_is_mean_of_rise_and_fall_minus_half_period():
    time = np.arange(0, 200e-9, STEP)
    tap0 = smooth(square(time, 1e-9, 1e-9))
    tap16 = smooth(square(time, 1e-9 + 5.1e-9, 1e-9 + 4.95e-9))
    when, errors = phase_errors(time, tap0, tap16, VDD / 2)
    assert np.median(errors) == pytest.approx(25e-12, abs=2e-12)
    # rise and fall swapped gives the same mean, a late line the opposite sign
    tap16_early = smooth(square(time, 1e-9 + 4.9e-9, 1e-9 + 4.95e-9))
    _, early = phase_errors(time, tap0, tap16_early, VDD / 2)
    assert np.median(early) == pytest.approx(-75e-12, abs=2e-12)


def test_lock_time_counts_from_enable_to_the_last_miss():
    times = np.arange(10) * 10e-9
    errors = np.array([500, 300, 100, 70, 50, 20, -65, 30, 10, 5]) * 1e-12
    assert lock_time(times, errors, 2e-9, 60e-12) == pytest.approx(70e-9 - 2e-9)
    assert lock_time(times, errors[::-1] * 0 + 10e-12, 0, 60e-12) == pytest.approx(0)
    assert np.isnan(lock_time(times, np.append(errors[:-1], 100e-12), 0, 60e-12))


def test_stage_delays_follow_each_tap():
    time = np.arange(0, 100e-9, STEP)
    rise_delay, fall_delay = 320e-12, 300e-12
    taps, at_r, at_f = [], 1e-9, 1e-9
    for k in range(3):
        taps.append(smooth(square(time, at_r, at_f, invert=bool(k % 2))))
        # a stage fed a rising edge makes a falling one, delayed by fall_delay
        if k % 2 == 0:
            at_r, at_f = at_r + fall_delay, at_f + rise_delay
        else:
            at_r, at_f = at_r + rise_delay, at_f + fall_delay
    rise, fall = stage_delays(time, taps, VDD / 2, 20e-9)
    assert rise == pytest.approx([rise_delay] * 2, abs=3e-12)
    assert fall == pytest.approx([fall_delay] * 2, abs=3e-12)


def pulse(time, at, width=2e-9):
    return np.where((time >= at) & (time < at + width), VDD, 0.0)


def test_conversions_read_the_code_at_valid():
    time = np.arange(0, 300e-9, 10e-12)
    start = pulse(time, 10e-9) + pulse(time, 110e-9)
    stop = pulse(time, 14.7e-9) + pulse(time, 119.3e-9)
    valid = pulse(time, 50e-9) + 0 * time
    codes = {0: 15}
    bits = [np.where((time > 40e-9) & (time < 60e-9), VDD * ((codes[0] >> k) & 1), 0.0) for k in range(9)]
    ovf = 0 * time
    rows = top.conversions(time, start, stop, valid, ovf, bits, VDD / 2)
    assert rows[0][1] == pytest.approx(4.7e-9, abs=1e-11)
    assert rows[0][2] == 15
    assert np.isnan(rows[1][2])


def test_conversions_refuse_unpaired_edges():
    time = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(WaveError):
        top.conversions(time, pulse(time, 10e-9), 0 * time, 0 * time, 0 * time, [0 * time] * 9, VDD / 2)


def test_model_code_counts_tap_edges_between_samples():
    time = np.arange(0, 60e-9, STEP)
    taps = [smooth(square(time, 1e-9 + k * LSB, 1e-9 + k * LSB, invert=bool(k % 2))) for k in range(17)]
    # 10 LSB after the 3rd edge: 10 tap edges
    t_start = 11e-9 + 2.5 * LSB
    assert top.model_code(time, taps, VDD / 2, t_start, t_start + 10 * LSB) == 10
    assert top.model_code(time, taps, VDD / 2, t_start, t_start + 40 * LSB) == 40


def test_supply_adds_the_worst_conversion_spread_over_a_microsecond():
    time = np.arange(0, 400e-9, 10e-12)
    current = np.full_like(time, 100e-6)
    # 1 pC and 2 pC of extra charge in two windows, in both orders
    for first, second in ((1e-12, 2e-12), (2e-12, 1e-12)):
        extra = current.copy()
        extra[(time >= 50e-9) & (time < 60e-9)] += first / 10e-9
        extra[(time >= 150e-9) & (time < 160e-9)] += second / 10e-9
        idle, total = top.supply(time, extra, 300e-9, [(40e-9, 100e-9), (140e-9, 200e-9)])
        assert idle == pytest.approx(100e-6, rel=1e-6)
        assert total == pytest.approx(102e-6, rel=1e-3)


def test_read_table_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time tap0\n0 1\n1e-9 x\n")
    with pytest.raises(WaveError):
        read_table(garbled, ["time", "tap0"])
    short = tmp_path / "short.txt"
    short.write_text("time tap0\n0 1\n1e-9 2\n")
    with pytest.raises(WaveError):
        read_table(short, ["time", "tap1"])
    assert read_table(short, ["tap0"])["tap0"] == pytest.approx([1, 2])


def test_digital_estimate_missing_gives_none_and_garbled_fails(tmp_path):
    assert top.digital_estimate_ua(tmp_path) is None
    (tmp_path / "build" / "flow").mkdir(parents=True)
    (tmp_path / "build" / "flow" / "tdc_digital_current_ua.txt").write_text("ten")
    with pytest.raises(WaveError):
        top.digital_estimate_ua(tmp_path)
