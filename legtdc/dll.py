"""Post scripts of the DLL benches: `python3 -m legtdc.dll lock` and `python3 -m legtdc.dll loop`."""

import math
import os
import sys

import numpy as np

from .line import PERIOD, SETTLED_PERIODS, lock_time, phase_errors, settled_error
from .waves import WaveError, crossings, read_table, window_mean

EN = "v(en)"
TAP0 = "v(tap0)"
TAP16 = "v(xdll.tap16)"
RESETS = ["v(xdll.xpfd_a.reset_n)", "v(xdll.xpfd_b.reset_n)"]
# The loop counts as locked when the free run ends within one LSB of half a period.
# Static error is judged by the lock benches, not here.
LOCK_LIMIT = PERIOD / 32
ERROR_LIMIT = 60e-12
FORCED_PERIODS = 10


def midlevel(wave):
    """Half way between the rails that a tap swings to."""
    return 0.5 * (np.min(wave) + np.max(wave))


def period_errors(columns):
    """Tap0 rising edge times and phase errors, counted from the empty line at the EN rising edge."""
    time, tap0 = columns["time"], columns[TAP0]
    level = midlevel(tap0)
    enable = crossings(time, columns[EN], level, True)
    if len(enable) != 1:
        raise WaveError(f"EN rises {len(enable)} times")
    when, errors = phase_errors(time, tap0, columns[TAP16], level, enable[0])
    return enable[0], when, errors


def final_error(columns, periods=SETTLED_PERIODS):
    """Worst phase error over the last periods of a run, sign kept, in seconds."""
    return settled_error(period_errors(columns)[2], periods)


def mean_error(columns, periods=SETTLED_PERIODS):
    """Mean phase error over the last periods of a run, in seconds."""
    errors = period_errors(columns)[2]
    if len(errors) < periods:
        raise WaveError(f"only {len(errors)} periods reached tap 16")
    return float(np.mean(errors[-periods:]))


def line_delay(columns, periods=SETTLED_PERIODS):
    """Mean line delay (rising and falling) over the last periods, in seconds."""
    return mean_error(columns, periods) + PERIOD / 2


def reset_pulses(time, reset_n, level, start):
    """Widths of the low pulses of a PFD's reset after start."""
    falls = crossings(time, reset_n, level, False)
    rises = crossings(time, reset_n, level, True)
    falls = falls[falls > start]
    index = np.searchsorted(rises, falls, side="right")
    inside = index < len(rises)
    if not np.any(inside):
        raise WaveError(f"no reset pulse after {start * 1e9:.1f} ns")
    return rises[index[inside]] - falls[inside]


def reset_width_range(columns, periods=SETTLED_PERIODS):
    """Narrowest and widest reset pulse of either PFD over the last periods of the free run."""
    time = columns["time"]
    level = midlevel(columns[TAP0])
    start = time[-1] - periods * PERIOD
    widths = np.concatenate([reset_pulses(time, columns[name], level, start) for name in RESETS])
    return float(np.min(widths)), float(np.max(widths))


def capacitance(path):
    """Capacitance at the forced node from the imaginary part of the source current at one frequency."""
    columns = read_table(path, ["cap_freq", "cap_imag"])
    freq, imag = columns["cap_freq"][0], columns["cap_imag"][0]
    if not freq > 0:
        raise WaveError(f"{path}: frequency {freq} is not positive")
    # the source current flows into its plus node, so a capacitor reads negative
    return -imag / (2 * math.pi * freq)


def forced_point(path, periods=FORCED_PERIODS):
    """Forced control voltage, line delay and mean pump current into the control node."""
    names = ["time", EN, TAP0, TAP16, "v(force)", "i(vforce)"]
    columns = read_table(path, names)
    delay = line_delay(columns, periods)
    time = columns["time"]
    current = window_mean(time, columns["i(vforce)"], time[-1] - periods * PERIOD, time[-1])
    return float(columns["v(force)"][-1]), delay, current


def pump_currents(up_path, down_path):
    """Spare pump currents over the control range: control voltages, up current and down current, both positive."""
    names = ["v(test_out)", "i(vtest_out)"]
    up, down = read_table(up_path, names), read_table(down_path, names)
    volts = up["v(test_out)"]
    if len(volts) < 2 or not np.allclose(volts, down["v(test_out)"], atol=1e-6):
        raise WaveError("the up and down sweeps do not cover the same control voltages")
    # the source current flows into its plus node, so a sourcing pump reads positive
    current_up, current_down = up["i(vtest_out)"], -down["i(vtest_out)"]
    if np.any(current_up <= 0) or np.any(current_down <= 0):
        raise WaveError("a pump current has the wrong sign")
    return volts, current_up, current_down


def pump_mismatch(current_up, current_down):
    """Largest up/down mismatch over the sweep, as a fraction of the mean of the two currents."""
    mismatch = (current_up - current_down) / (0.5 * (current_up + current_down))
    return float(mismatch[np.argmax(np.abs(mismatch))])


def loop_figures(free_error, low, high, cap):
    """Loop gain per cycle and phase margin, keeping every sign.

    low and high are (vctrl, delay, pump current) with the control voltage forced. K is the change of
    line delay with vctrl and Icp the change of mean pump current with phase error times the period, so
    beta = -K Icp / C is positive for a loop that corrects its error.
    """
    (v_low, d_low, i_low), (v_high, d_high, i_high) = low, high
    if v_high == v_low or d_high == d_low:
        raise WaveError("the two forced points do not differ")
    gain = (d_high - d_low) / (v_high - v_low)
    icp = (i_high - i_low) / (d_high - d_low) * PERIOD
    beta = -gain * icp / cap
    locked = abs(free_error) <= LOCK_LIMIT
    if locked and 0 < beta < 2:
        margin = 90.0 - math.degrees(math.asin(beta / 2))
    else:
        margin = 0.0
    return dict(k_ns_per_v=gain * 1e9, icp_ua=icp * 1e6, cap_pf=cap * 1e12, beta=beta,
                phase_margin_deg=margin), locked


def run_lock(folder):
    columns = read_table(os.path.join(folder, "lock_waves.txt"), ["time", EN, TAP0, TAP16, "v(vctrl)"])
    enable, when, errors = period_errors(columns)
    print(f"phase_error_ps = {settled_error(errors) * 1e12:.2f}")
    print(f"phase_error_mean_ps = {np.mean(errors[-SETTLED_PERIODS:]) * 1e12:.2f}")
    print(f"lock_time_ns = {lock_time(when, errors, enable, ERROR_LIMIT) * 1e9:.1f}")
    print(f"vctrl_lock_v = {columns['v(vctrl)'][-1]:.4f}")


def run_loop(folder):
    free = read_table(os.path.join(folder, "loop_free.txt"), ["time", EN, TAP0, TAP16, "v(vctrl)", *RESETS])
    free_error = mean_error(free)
    low = forced_point(os.path.join(folder, "loop_low.txt"))
    high = forced_point(os.path.join(folder, "loop_high.txt"))
    cap = capacitance(os.path.join(folder, "loop_ac.txt"))
    figures, locked = loop_figures(free_error, low, high, cap)
    volts, current_up, current_down = pump_currents(os.path.join(folder, "loop_pump_up.txt"),
                                                    os.path.join(folder, "loop_pump_dn.txt"))
    narrowest, widest = reset_width_range(free)
    print(f"free_error_ps = {free_error * 1e12:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"pfd_reset_min_ps = {narrowest * 1e12:.1f}")
    print(f"pfd_reset_max_ps = {widest * 1e12:.1f}")
    print(f"pump_mismatch_pct = {pump_mismatch(current_up, current_down) * 100:.3g}")
    print(f"pump_up_min_ua = {np.min(current_up) * 1e6:.4g}")
    print(f"pump_down_min_ua = {np.min(current_down) * 1e6:.4g}")
    if not locked:
        print(f"the free-running loop ends {free_error * 1e12:.0f} ps from lock, so it has no locked point and no margin")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("lock", "loop"):
        print("usage: python3 -m legtdc.dll lock|loop", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        (run_lock if argv[1] == "lock" else run_loop)(folder)
    except WaveError as error:
        print(f"dll {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
