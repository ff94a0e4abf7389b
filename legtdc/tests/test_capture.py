import numpy as np
import pytest

from legtdc import capture
from legtdc.waves import WaveError

VDD = 1.8
EDGE = 100e-12
TIME = np.arange(0, 8e-9, 5e-12)


def step(at, rising=True):
    """A 0/VDD wave with one EDGE-long ramp centred on `at`."""
    wave = np.clip((TIME - at) / EDGE + 0.5, 0, 1) * VDD
    return wave if rising else VDD - wave


def pulse(first, second, width=1.8e-9):
    return step(first) - step(first + width) + step(second) - step(second + width) + 0 * TIME


def run(rise, fall, clock=5.53e-9, branches=(0, 0, 0, 0), caught=(8, 8)):
    columns = {"time": TIME, "v(start)": pulse(1.1e-9, 5.1e-9)}
    for k, shift in enumerate(branches):
        columns[f"v(xbank.ck{k})"] = pulse(1.53e-9, clock + shift)
    columns["v(d0)"] = step(rise)
    columns["v(d1)"] = step(fall, rising=False)
    for k in range(16):
        sense, index = (0, k // 2) if k % 2 == 0 else (1, k // 2)
        holds = index < caught[sense]
        new = VDD if sense == 0 else 0.0
        columns[f"v(q{k})"] = np.full_like(TIME, new if holds else VDD - new)
    return columns


def test_known_offsets():
    early = run(5.448e-9, 5.329e-9)
    late = run(5.4485e-9, 5.3295e-9, caught=(0, 0))
    figures = capture.capture_figures(early, late)
    assert figures["clock_delay_ps"] == pytest.approx(430, abs=0.1)
    assert figures["offset_rise_ps"] == pytest.approx(-81.75, abs=0.1)
    assert figures["offset_fall_ps"] == pytest.approx(-200.75, abs=0.1)
    assert figures["clock_skew_ps"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("branches", [(0, 4e-12, 0, -2e-12), (-2e-12, 0, 4e-12, 0)])
def test_skew_is_the_largest_spread_in_any_order(branches):
    figures = capture.capture_figures(run(5.448e-9, 5.329e-9, branches=branches),
                                      run(5.4485e-9, 5.3295e-9, branches=branches, caught=(0, 0)))
    assert figures["clock_skew_ps"] == pytest.approx(6, abs=0.1)
    assert figures["offset_rise_ps"] == pytest.approx(-82.25, abs=0.1)


def test_swapped_runs_fail():
    with pytest.raises(WaveError):
        capture.capture_figures(run(5.4485e-9, 5.3295e-9, caught=(0, 0)), run(5.448e-9, 5.329e-9))


def test_unbracketed_search_fails():
    # the late run still captures the rising data
    with pytest.raises(WaveError):
        capture.capture_figures(run(5.448e-9, 5.329e-9), run(5.4485e-9, 5.3295e-9, caught=(8, 0)))


def test_wide_bracket_fails():
    with pytest.raises(WaveError):
        capture.capture_figures(run(5.43e-9, 5.329e-9), run(5.45e-9, 5.3295e-9, caught=(0, 0)))


def test_missing_clock_edge_fails():
    early = run(5.448e-9, 5.329e-9)
    early["v(xbank.ck2)"] = step(1.53e-9)
    with pytest.raises(WaveError):
        capture.capture_figures(early, run(5.4485e-9, 5.3295e-9, caught=(0, 0)))


def write(path, columns):
    names = capture.NAMES
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "capture_early.txt", run(5.448e-9, 5.329e-9))
    write(tmp_path / "capture_late.txt", run(5.4485e-9, 5.3295e-9, caught=(0, 0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert capture.main() == 0
    assert "offset_fall_ps = -200.8" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch):
    write(tmp_path / "capture_early.txt", run(5.448e-9, 5.329e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert capture.main() != 0


def test_garbled_file_fails(tmp_path, monkeypatch):
    write(tmp_path / "capture_early.txt", run(5.448e-9, 5.329e-9))
    (tmp_path / "capture_late.txt").write_text(" ".join(capture.NAMES) + "\n0 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert capture.main() != 0
