import math

import numpy as np
import pytest

from legtdc import dll
from legtdc.waves import WaveError

PERIOD = 10e-9


def from_edges(time, falls, rises, ramp=60e-12):
    """A 0/1.8 V wave that starts high and crosses 0.9 V exactly at each listed fall and rise."""
    def steps(edges):
        return np.clip((time[:, None] - np.asarray(edges)[None, :]) / ramp + 0.5, 0, 1).sum(axis=1)
    return 1.8 * (1 - steps(falls) + steps(rises))


def waves(d_rise, d_fall, periods=30, step=5e-12):
    """EN, tap0 and tap 16 of a line that is empty until EN, with the given rising and falling delays."""
    time = np.arange(0, 25e-9 + (periods + 1) * PERIOD, step)
    falls = 25e-9 + PERIOD * np.arange(periods)
    rises = falls + PERIOD / 2
    enable = 1.8 - from_edges(time, [20e-9], [])
    return {"time": time, dll.EN: enable, dll.TAP0: from_edges(time, falls, rises),
            dll.TAP16: from_edges(time, falls + d_fall, rises + d_rise)}


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def test_error_is_mean_of_rise_and_fall():
    error = dll.final_error(waves(5.2e-9, 4.9e-9))
    assert error == pytest.approx(50e-12, abs=1e-12)
    assert dll.mean_error(waves(5.2e-9, 4.9e-9)) == pytest.approx(50e-12, abs=1e-12)


def test_a_line_locked_at_one_and_a_half_periods_fails():
    assert dll.final_error(waves(15.03e-9, 15.01e-9)) == pytest.approx(10.02e-9, abs=1e-12)


def test_late_line_gives_positive_error():
    assert dll.final_error(waves(5.4e-9, 5.4e-9)) == pytest.approx(400e-12, abs=2e-12)
    assert dll.final_error(waves(4.6e-9, 4.6e-9)) == pytest.approx(-400e-12, abs=2e-12)


def test_empty_tap16_fails():
    columns = waves(5e-9, 5e-9)
    columns[dll.TAP16] = np.zeros_like(columns[dll.TAP16])
    with pytest.raises(WaveError):
        dll.final_error(columns)


def test_correcting_loop_has_positive_beta():
    # delay falls 10 ns/V, pump current rises 1 uA per ns of error, so Icp = 10 uA
    low = (0.98, 5.2e-9, 0.2e-6)
    high = (1.02, 4.8e-9, -0.2e-6)
    figures, locked = dll.loop_figures(0.0, low, high, 0.5e-12)
    assert locked
    assert figures["k_ns_per_v"] == pytest.approx(-10.0)
    assert figures["icp_ua"] == pytest.approx(10.0)
    assert figures["beta"] == pytest.approx(0.2)
    assert figures["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.asin(0.1)))


def test_points_in_either_order():
    low = (0.98, 5.2e-9, 0.2e-6)
    high = (1.02, 4.8e-9, -0.2e-6)
    a, _ = dll.loop_figures(10e-12, low, high, 0.5e-12)
    b, _ = dll.loop_figures(10e-12, high, low, 0.5e-12)
    assert a["beta"] == pytest.approx(b["beta"])


def test_swapped_pump_gives_no_margin():
    low = (0.98, 5.2e-9, -0.2e-6)
    high = (1.02, 4.8e-9, 0.2e-6)
    figures, _ = dll.loop_figures(0.0, low, high, 0.5e-12)
    assert figures["beta"] == pytest.approx(-0.2)
    assert figures["phase_margin_deg"] == 0


def test_unlocked_loop_gives_no_margin():
    low = (0.98, 5.2e-9, 0.2e-6)
    high = (1.02, 4.8e-9, -0.2e-6)
    figures, locked = dll.loop_figures(900e-12, low, high, 0.5e-12)
    assert not locked
    assert figures["phase_margin_deg"] == 0


def test_lock_post_reads_table(tmp_path, monkeypatch, capsys):
    columns = waves(5.03e-9, 5.01e-9)
    columns["v(vctrl)"] = np.full_like(columns["time"], 0.95)
    write_table(tmp_path / "lock_waves.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dll.main(["dll", "lock"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["phase_error_ps"]) == pytest.approx(20.0, abs=0.5)
    assert float(lines["lock_time_ns"]) == pytest.approx(10.0, abs=0.05)


def test_lock_post_fails_a_line_at_one_and_a_half_periods(tmp_path, monkeypatch, capsys):
    columns = waves(15.03e-9, 15.01e-9)
    columns["v(vctrl)"] = np.full_like(columns["time"], 0.0)
    write_table(tmp_path / "lock_waves.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dll.main(["dll", "lock"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["phase_error_ps"]) == pytest.approx(10020.0, abs=0.5)


def test_capacitance_sign(tmp_path):
    write_table(tmp_path / "ac.txt", {"cap_freq": np.array([1e6]), "cap_imag": np.array([-2 * math.pi * 1e6 * 0.5e-12])})
    assert dll.capacitance(tmp_path / "ac.txt") == pytest.approx(0.5e-12)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dll.main(["dll", "lock"]) == 1
    assert dll.main(["dll", "loop"]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "lock_waves.txt").write_text("time v(en) v(tap0) v(xdll.tap16) v(vctrl)\n0 0 1 x 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dll.main(["dll", "lock"]) == 1


def test_static_error_within_one_lsb_still_counts_as_locked():
    low = (0.98, 5.2e-9, 0.2e-6)
    high = (1.02, 4.8e-9, -0.2e-6)
    _, locked = dll.loop_figures(200e-12, low, high, 0.5e-12)
    _, late = dll.loop_figures(-400e-12, low, high, 0.5e-12)
    assert locked and not late


def write_pump(path, volts, current):
    write_table(path, {"v-sweep": volts, "v(test_out)": volts, "i(vtest_out)": current})


def test_pump_mismatch_picks_the_worst_with_its_sign():
    up = np.array([5.0, 5.1, 5.0])
    down = np.array([5.0, 5.0, 5.4])
    assert dll.pump_mismatch(up, down) == pytest.approx(-0.4 / 5.2)
    assert dll.pump_mismatch(down, up) == pytest.approx(0.4 / 5.2)


def test_pump_currents_read_down_as_positive(tmp_path):
    volts = np.array([0.35, 0.9, 1.45])
    write_pump(tmp_path / "up.txt", volts, np.array([5.2e-6, 5.0e-6, 4.8e-6]))
    write_pump(tmp_path / "dn.txt", volts, np.array([-4.9e-6, -5.0e-6, -5.1e-6]))
    _, up, down = dll.pump_currents(tmp_path / "up.txt", tmp_path / "dn.txt")
    assert up[0] == pytest.approx(5.2e-6)
    assert down[2] == pytest.approx(5.1e-6)
    assert dll.pump_mismatch(up, down) == pytest.approx(-0.3 / 4.95)


def test_pump_with_wrong_sign_fails(tmp_path):
    volts = np.array([0.35, 0.9, 1.45])
    write_pump(tmp_path / "up.txt", volts, np.full(3, 5e-6))
    write_pump(tmp_path / "dn.txt", volts, np.full(3, 5e-6))
    with pytest.raises(WaveError):
        dll.pump_currents(tmp_path / "up.txt", tmp_path / "dn.txt")


def test_pump_sweeps_must_match(tmp_path):
    write_pump(tmp_path / "up.txt", np.array([0.35, 0.9, 1.45]), np.full(3, 5e-6))
    write_pump(tmp_path / "dn.txt", np.array([0.35, 0.9, 1.40]), np.full(3, -5e-6))
    with pytest.raises(WaveError):
        dll.pump_currents(tmp_path / "up.txt", tmp_path / "dn.txt")


def reset_wave(time, falls, widths):
    return from_edges(time, falls, np.asarray(falls) + np.asarray(widths))


def test_reset_pulses_are_measured_low_time():
    time = np.arange(0, 100e-9, 5e-12)
    falls = 10e-9 + PERIOD * np.arange(8)
    widths = np.linspace(180e-12, 240e-12, 8)
    found = dll.reset_pulses(time, reset_wave(time, falls, widths), 0.9, 35e-9)
    assert found == pytest.approx(widths[3:], abs=1e-12)


def test_reset_range_takes_both_detectors_in_either_order():
    time = np.arange(0, 300e-9, 5e-12)
    falls = 10e-9 + PERIOD * np.arange(29)
    narrow = reset_wave(time, falls, np.full(29, 140e-12))
    wide = reset_wave(time, falls, np.full(29, 260e-12))
    tap0 = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.8, 0.0)
    for a, b in ((narrow, wide), (wide, narrow)):
        columns = {"time": time, dll.TAP0: tap0, dll.RESETS[0]: a, dll.RESETS[1]: b}
        assert dll.reset_width_range(columns) == pytest.approx((140e-12, 260e-12), abs=1e-12)


def test_missing_reset_pulses_fail():
    time = np.arange(0, 300e-9, 5e-12)
    tap0 = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.8, 0.0)
    columns = {"time": time, dll.TAP0: tap0, dll.RESETS[0]: np.full_like(time, 1.8),
               dll.RESETS[1]: np.full_like(time, 1.8)}
    with pytest.raises(WaveError):
        dll.reset_width_range(columns)
