import numpy as np
import pytest

from legtdc.waves import WaveError, window_mean


def test_window_mean_of_a_ramp_interpolates_both_ends():
    time = np.linspace(0, 10e-9, 11)
    value = time * 1e9
    # the window ends fall between samples
    assert window_mean(time, value, 2.5e-9, 6.5e-9) == pytest.approx(4.5)
    assert window_mean(time, value, 0, 10e-9) == pytest.approx(5.0)


def test_window_mean_of_a_pulse_is_its_charge_over_the_window():
    time = np.arange(0, 100e-9, 10e-12)
    current = np.where((time >= 20e-9) & (time < 30e-9), 2e-6, 0.0)
    assert window_mean(time, current, 0, 50e-9) == pytest.approx(0.4e-6, rel=1e-3)
    assert window_mean(time, current, 0, 100e-9 - 10e-12) == pytest.approx(0.2e-6, rel=1e-3)


def test_window_mean_refuses_empty_and_outside_windows():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveError):
        window_mean(time, time, 5e-9, 5e-9)
    with pytest.raises(WaveError):
        window_mean(time, time, 6e-9, 4e-9)
    with pytest.raises(WaveError):
        window_mean(time, time, -1e-9, 4e-9)
    with pytest.raises(WaveError):
        window_mean(time, time, 4e-9, 11e-9)
