import numpy as np
import pytest

from legtdc import core
from legtdc.waves import WaveError

VDD = 1.8
EDGE = 100e-12
STEP = 5e-12
LAUNCH = [1.3e-9, 6.3e-9, 11.3e-9, 16.3e-9, 21.3e-9]


def line(rise, fall, end=30e-9):
    """Tap waves of a line whose stage k delays its rising and falling outputs by rise[k-1], fall[k-1].

    Tap0 starts high and toggles at LAUNCH; odd taps are inverted.
    """
    time = np.arange(0, end, STEP)
    taps = []
    edges = list(LAUNCH)
    for k in range(len(rise) + 1):
        high = k % 2 == 0
        corners_t, corners_v = [0.0], [VDD if high else 0.0]
        for n, when in enumerate(edges):
            corners_t += [when - EDGE / 2, when + EDGE / 2]
            level = corners_v[-1]
            corners_v += [level, VDD - level]
        corners_t.append(end)
        corners_v.append(corners_v[-1])
        taps.append(np.interp(time, corners_t, corners_v))
        if k < len(rise):
            # the next stage's output rises where this tap falls
            falling_here = [n % 2 == (0 if k % 2 == 0 else 1) for n in range(len(edges))]
            edges = [when + (rise[k] if falls else fall[k]) for when, falls in zip(edges, falling_here)]
    return time, taps


def measure(rise, fall, start=5e-9):
    time, taps = line(rise, fall)
    return core.stage_delays(time, taps, VDD / 2, start)


def test_equal_stages_have_no_spread():
    rise, fall = measure([300e-12] * 16, [320e-12] * 16)
    assert rise == pytest.approx(np.full(16, 300e-12), abs=0.2e-12)
    assert fall == pytest.approx(np.full(16, 320e-12), abs=0.2e-12)
    spread, stage = core.spread_pct(rise, fall)
    assert spread == pytest.approx(0, abs=0.1)
    assert stage.mean() == pytest.approx(310e-12, abs=0.2e-12)


def test_rise_and_fall_keep_their_sense():
    rise, fall = measure([250e-12] * 16, [400e-12] * 16)
    assert rise.mean() == pytest.approx(250e-12, abs=0.2e-12)
    assert fall.mean() == pytest.approx(400e-12, abs=0.2e-12)


def test_one_slow_stage_in_percent():
    rise, fall = [300e-12] * 16, [320e-12] * 16
    rise[7], fall[7] = 331e-12, 351e-12
    spread, _ = core.spread_pct(*measure(rise, fall))
    mean = (15 * 310 + 341) / 16
    assert spread == pytest.approx(100 * (341 - mean) / mean, abs=0.1)


@pytest.mark.parametrize("fast, slow", [(3, 12), (12, 3)])
def test_worst_is_the_largest_either_way(fast, slow):
    delays = [310e-12] * 16
    delays[fast] = 0.95 * 310e-12
    delays[slow] = 1.08 * 310e-12
    spread, _ = core.spread_pct(*measure(delays, delays))
    mean = np.mean(delays)
    assert spread == pytest.approx(100 * (1.08 * 310e-12 - mean) / mean, abs=0.1)


def test_fast_stage_counts_by_its_size():
    delays = [310e-12] * 16
    delays[5] = 0.9 * 310e-12
    spread, _ = core.spread_pct(*measure(delays, delays))
    mean = np.mean(delays)
    assert spread == pytest.approx(100 * (mean - 0.9 * 310e-12) / mean, abs=0.1)


def test_a_stuck_tap_fails():
    time, taps = line([300e-12] * 16, [300e-12] * 16)
    taps[9] = np.zeros_like(time)
    with pytest.raises(WaveError):
        core.stage_delays(time, taps, VDD / 2, 5e-9)


def write_case(folder, point="supply = 1.8\nstart = 5e-9\n", table=True):
    (folder / "core_point.txt").write_text(point)
    if table:
        time, taps = line([300e-12] * 16, [320e-12] * 16)
        header = "time " + " ".join(core.TAPS)
        np.savetxt(folder / "core_taps.txt", np.column_stack([time] + taps), header=header, comments="")


def test_main_prints_the_spread(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core.main() == 0
    out = capsys.readouterr().out
    assert "stage_spread_pct = " in out
    assert "stage_mean_ps = 310" in out


@pytest.mark.parametrize("point, table", [
    ("supply = 1.8\nstart = 5e-9\n", False),
    ("start = 5e-9\n", True),
    ("supply = high\nstart = 5e-9\n", True),
    ("supply = -1.8\nstart = 5e-9\n", True),
])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, point, table):
    write_case(tmp_path, point, table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core.main() == 1


def test_garbled_table_fails(tmp_path, monkeypatch):
    write_case(tmp_path)
    path = tmp_path / "core_taps.txt"
    path.write_text(path.read_text().replace("\n", "\nnot a number\n", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core.main() == 1
