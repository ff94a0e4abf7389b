import math

import numpy as np
import pytest

from legtdc import amps
from legtdc.waves import WaveError

FREQUENCY = np.logspace(4, 10, 241)
CELL = """* pump
.subckt cp UP DN NBIAS VCTRL VDD VSS
XM1 o1 VCTRL tail VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=16 nf=1
+ ad=1 as=1
XM2 amp vdum tail VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=16 nf=1
XM3 vdum o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=1
XC1 cz vdum sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
.ends
"""


def two_pole(a0, f1, f2):
    s = 2j * math.pi * FREQUENCY
    return a0 / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))


def injections(forward, zx, zy):
    """What the bench measures for a forward gain into output impedance zx, loaded at the cut by zy."""
    vy = 1 / (1 + forward + zx / zy)
    vx = vy - 1
    junction = 1 / (1 / zy + (forward + 1) / zx)
    current = (forward + 1) * junction / zx
    return vx, vy, current


def margin_by_bisection(forward, f1, f2, zx_ohm, cy):
    """Phase margin of forward * zy / (zx + zy) found directly from the formula."""
    def gain(f):
        s = 2j * math.pi * f
        a = forward / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))
        zy = 1 / (s * cy)
        return a * zy / (zx_ohm + zy)
    low, high = 1e4, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.unwrap([np.angle(gain(f)) for f in np.logspace(4, math.log10(low), 2000)])[-1])


def loop(f2, zx_ohm=5e3, cy=20e-15):
    forward = two_pole(1000, 1e4, f2)
    zy = 1 / (2j * math.pi * FREQUENCY * cy)
    return injections(forward, zx_ohm, zy), forward * zy / (zx_ohm + zy)


def write_state(folder, label, vx, vy, current):
    voltage = np.column_stack([FREQUENCY, vx.real, vx.imag, vy.real, vy.imag])
    np.savetxt(folder / f"amps_{label}_v.txt", voltage, header="frequency v(vdum) v(vdum) v(fb) v(fb)", comments="")
    np.savetxt(folder / f"amps_{label}_i.txt", np.column_stack([FREQUENCY, current.real, current.imag]),
               header="frequency i(vinj) i(vinj)", comments="")


def write_all(folder, margins_f2):
    """One second pole per state and control point, in the order given."""
    labels = [f"{state}_{fraction}" for fraction in amps.FRACTIONS for state in amps.STATES]
    for label, f2 in zip(labels, margins_f2):
        write_state(folder, label, *loop(f2)[0])


def test_double_injection_recovers_the_loop_gain():
    (vx, vy, current), true = loop(3e7)
    assert np.allclose(amps.loop_gain(vx, vy, current), true, rtol=1e-9)
    # the voltage ratio alone is off where the cut is loaded
    assert not np.allclose(-vx / vy, true, rtol=0.05)


@pytest.mark.parametrize("f2", [3e6, 3e7, 3e8])
def test_phase_margin_of_a_known_loop(f2):
    (vx, vy, current), _ = loop(f2)
    margin = amps.phase_margin(FREQUENCY, amps.loop_gain(vx, vy, current))
    assert margin == pytest.approx(margin_by_bisection(1000, 1e4, f2, 5e3, 20e-15), abs=0.3)


def test_two_pole_margin_by_hand():
    # A0 = 1000, poles at 10 kHz and at the gain-bandwidth product: crossover near 0.786 GBW, 51.8 deg
    gain = two_pole(1000, 1e4, 1e7)
    assert amps.phase_margin(FREQUENCY, gain) == pytest.approx(51.8, abs=0.3)


@pytest.mark.parametrize("order", [[3e8, 3e6, 3e8, 3e8, 3e8, 3e8], [3e8, 3e8, 3e8, 3e8, 3e8, 3e6]])
def test_lowest_margin_in_either_order(tmp_path, order):
    write_all(tmp_path, order)
    figures = amps.amplifier_figures(tmp_path)
    worst = margin_by_bisection(1000, 1e4, 3e6, 5e3, 20e-15)
    assert figures["phase_margin_deg"] == pytest.approx(worst, abs=0.3)
    # the gain at the lowest frequency, 10 kHz here, where the first pole already takes 3 dB
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(abs(loop(3e8)[1][0])), abs=0.01)


def test_positive_feedback_fails():
    with pytest.raises(WaveError):
        amps.phase_margin(FREQUENCY, -two_pole(1000, 1e4, 1e7))


def test_loop_below_one_fails():
    with pytest.raises(WaveError):
        amps.phase_margin(FREQUENCY, two_pole(0.5, 1e4, 1e7))


def test_missing_state_fails(tmp_path):
    write_all(tmp_path, [3e7] * 6)
    (tmp_path / "amps_s1_0.8_i.txt").unlink()
    with pytest.raises(WaveError):
        amps.amplifier_figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_all(tmp_path, [3e7] * 6)
    (tmp_path / "amps_s0_0.4_v.txt").write_text("frequency v(vdum) v(vdum) v(fb) v(fb)\n1e4 1 0 x 0\n")
    with pytest.raises(WaveError):
        amps.amplifier_figures(tmp_path)


def test_main_prints_the_margin(tmp_path, monkeypatch, capsys):
    write_all(tmp_path, [3e7] * 6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert amps.main(["amps"]) == 0
    assert "phase_margin_deg = " in capsys.readouterr().out


def test_main_without_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert amps.main(["amps"]) != 0


def test_open_loop_cuts_only_the_feedback_gate():
    text = amps.open_loop(CELL)
    assert ".subckt cp_open UP DN NBIAS VCTRL VDD VSS vdum fb" in text
    assert "XM2 amp fb tail VSS" in text
    # the output device keeps its drain on the dummy node and the capacitor stays on it
    assert "XM3 vdum o1 VDD VDD" in text
    assert "XC1 cz vdum" in text
    assert "XM1 o1 VCTRL tail VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=16 nf=1 ad=1 as=1" in text


@pytest.mark.parametrize("cell", [CELL.replace("XM2 amp vdum", "XM2 amp other"),
                                  CELL.replace("XM3 vdum o1", "XM3 vdum vdum"),
                                  CELL.replace(".subckt cp ", ".subckt pump ")])
def test_open_loop_needs_exactly_one_gate(cell):
    with pytest.raises(WaveError):
        amps.open_loop(cell)
