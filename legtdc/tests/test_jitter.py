import math

import numpy as np
import pytest

from legtdc import jitter
from legtdc.waves import WaveError

FREQUENCY = np.logspace(3, 14, 2201)
POINT = {"stage_rise_ps": 300.0, "stage_fall_ps": 300.0, "charge_rise_ua": 30.0, "charge_fall_ua": 30.0,
         "charge_rise_own_ua": 30.0, "charge_fall_own_ua": 30.0}


def flat(level):
    return FREQUENCY, np.full_like(FREQUENCY, level)


def test_white_noise_edge_jitter():
    # white current noise S over an edge of length t gives a charge variance S t / 2
    sigma = jitter.edge_jitter(*flat(1e-12), 30e-6, 300e-12)
    assert sigma == pytest.approx(math.sqrt(1e-24 * 300e-12 / 2) / 30e-6, rel=0.02)


def test_slow_noise_scales_with_the_edge():
    # noise far below 1/t acts as a steady current error, so the time error is t times its rms over I
    frequency = np.linspace(1e3, 1e5, 200)
    density = np.full_like(frequency, 1e-9)
    sigma = jitter.edge_jitter(frequency, density, 30e-6, 300e-12)
    assert sigma == pytest.approx(300e-12 * 1e-9 * math.sqrt(1e5 - 1e3) / 30e-6, rel=1e-3)


def test_own_noise_adds_in_power():
    spectra = {name: flat(1e-12) for name in ("rise", "fall", "rise_own", "fall_own")}
    stage, last = jitter.line_jitter(POINT, spectra)
    assert last == pytest.approx(4 * stage, rel=1e-6)


def test_slow_bias_noise_adds_in_amplitude():
    frequency = np.linspace(1e3, 1e5, 200)
    loud, quiet = np.full_like(frequency, 1e-9), np.zeros_like(frequency)
    spectra = {"rise": (frequency, loud), "fall": (frequency, loud),
               "rise_own": (frequency, quiet), "fall_own": (frequency, quiet)}
    stage, last = jitter.line_jitter(POINT, spectra)
    assert last == pytest.approx(16 * stage, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(1e-12, 2e-12), (2e-12, 1e-12)])
def test_unequal_edges_count_both(rise, fall):
    spectra = {"rise": flat(rise), "fall": flat(fall), "rise_own": flat(rise), "fall_own": flat(fall)}
    stage, last = jitter.line_jitter(POINT, spectra)
    one = jitter.edge_jitter(*flat(1e-12), 30e-6, 300e-12)
    assert stage == pytest.approx(one * math.sqrt(2.5), rel=1e-6)
    assert last == pytest.approx(one * math.sqrt(8 * 5), rel=1e-6)


def write_case(folder, point_text=None):
    if point_text is None:
        point_text = "".join(f"{name} = {value}\n" for name, value in POINT.items())
    (folder / "jitter_point.txt").write_text(point_text)
    for name in ("rise", "fall", "rise_own", "fall_own"):
        np.savetxt(folder / f"jitter_{name}.txt", np.column_stack(flat(1e-12)),
                   header="frequency onoise_spectrum", comments="")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert jitter.main() == 0
    printed = capsys.readouterr().out
    assert "last_tap_jitter_ps = " in printed
    assert "stage_jitter_ps = " in printed


def test_missing_spectrum_fails(tmp_path, monkeypatch):
    write_case(tmp_path)
    (tmp_path / "jitter_fall_own.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert jitter.main() != 0


def test_garbled_point_fails(tmp_path):
    write_case(tmp_path, "stage_rise_ps = 300\nstage_fall_ps = oops\n")
    with pytest.raises(WaveError):
        jitter.read_point(tmp_path / "jitter_point.txt")


def test_missing_current_fails(tmp_path):
    write_case(tmp_path, "stage_rise_ps = 300\nstage_fall_ps = 300\n")
    with pytest.raises(WaveError):
        jitter.read_point(tmp_path / "jitter_point.txt")


def test_spectra_on_other_frequencies_fail():
    spectra = {name: flat(1e-12) for name in ("rise", "fall", "fall_own")}
    spectra["rise_own"] = (FREQUENCY * 2, np.full_like(FREQUENCY, 1e-12))
    with pytest.raises(WaveError):
        jitter.line_jitter(POINT, spectra)
