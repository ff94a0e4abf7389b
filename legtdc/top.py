"""Figures of the whole-circuit bench: conversions, lock, supply current and stage delays.

Reads top.txt from $SIGNOFF_DIR, written by benches/top.sp.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .line import LSB, PERIOD, lock_time, phase_errors, stage_delays
from .waves import WaveError, crossings, next_after, read_table

TAPS = [f"tap{k}" for k in range(17)]
CODE = [f"code{k}" for k in range(9)]
COLUMNS = ["time", "vdd", "en", "start", "stop", "bankck_start", "bankck_stop", "idd", "valid", "ovf", *CODE, *TAPS]
LOCK_LIMIT = 60e-12
IDLE_PERIODS = 10
CONVERSION_PERIODS = 4
SPREAD = 1e-6
SETTLE = 0.5e-9


def conversions(time, start, stop, valid, ovf, code_bits, level):
    """Each START/STOP pair at the pins, with the code read at the VALID that follows its STOP.

    Returns (start time, interval, code) rows; the code is nan where no VALID came before the next
    START or where OVF was set with it.
    """
    starts = crossings(time, start, level, True)
    stops = crossings(time, stop, level, True)
    if len(starts) == 0 or len(starts) != len(stops) or np.any(stops <= starts):
        raise WaveError(f"{len(starts)} START and {len(stops)} STOP edges do not pair up")
    valids = crossings(time, valid, level, True)
    after = next_after(valids, stops)
    limit = np.append(starts[1:], np.inf)
    rows = []
    for t_start, t_stop, t_valid, t_next in zip(starts, stops, after, limit):
        code = np.nan
        if np.isfinite(t_valid) and t_valid < t_next:
            at = t_valid + SETTLE
            if np.interp(at, time, ovf) < level:
                bits = [np.interp(at, time, bit) > level for bit in code_bits]
                code = float(sum(int(bit) << k for k, bit in enumerate(bits)))
        rows.append((t_start, t_stop - t_start, code))
    return rows


def model_code(time, taps, level, t_start, t_stop):
    """The code that an ideal readout of this line gives: tap edges between the two sampling instants.

    Each of the 16 latched taps changes state once per 32nd of a period, so the count of their
    crossings between START and STOP is the interval in LSB as this line divides it.
    """
    count = 0
    for tap in taps[:16]:
        edges = np.concatenate([crossings(time, tap, level, True), crossings(time, tap, level, False)])
        count += np.count_nonzero((edges > t_start) & (edges <= t_stop))
    return float(count)


def supply(time, current, idle_start, windows):
    """Idle mean current plus the largest extra charge of one conversion window, spread over 1 us."""
    end = time[-1]
    if end - idle_start < PERIOD:
        raise WaveError("the idle window is shorter than one period")
    idle = _mean(time, current, idle_start, end)
    extra = [_charge(time, current, a, b) - idle * (b - a) for a, b in windows]
    return idle, idle + max(extra) / SPREAD


def _charge(time, current, a, b):
    inside = (time > a) & (time < b)
    t = np.concatenate([[a], time[inside], [b]])
    i = np.concatenate([[np.interp(a, time, current)], current[inside], [np.interp(b, time, current)]])
    return np.trapezoid(i, t)


def _mean(time, current, a, b):
    return _charge(time, current, a, b) / (b - a)


def digital_estimate_ua(root):
    """The flow's typical current estimate for tdc_digital, or None while the flow has not given one."""
    path = Path(root) / "build" / "flow" / "tdc_digital_current_ua.txt"
    if not path.exists():
        return None
    text = path.read_text().strip()
    try:
        return float(text)
    except ValueError:
        raise WaveError(f"{path} does not hold one number: {text[:40]!r}") from None


def figures(table, digital_ua):
    time, vdd = table["time"], float(np.median(table["vdd"]))
    level = vdd / 2
    taps = [table[name] for name in TAPS]
    out = []

    enable = crossings(time, table["en"], level, True)
    if len(enable) != 1:
        raise WaveError(f"EN rises {len(enable)} times")
    when, errors = phase_errors(time, taps[0], taps[16], level)
    idle_start = time[-1] - IDLE_PERIODS * PERIOD
    idle = when > idle_start
    if not idle.any():
        raise WaveError("no locked period in the idle window")
    out.append(("phase_error_ps", np.mean(errors[idle]) * 1e12))
    out.append(("lock_time_ns", lock_time(when, errors, enable[0], LOCK_LIMIT) * 1e9))

    rows = conversions(time, table["start"], table["stop"], table["valid"], table["ovf"],
                       [table[name] for name in CODE], level)
    # the banks sample at their flops' clock pins, after the clock tree
    startck = crossings(time, table["bankck_start"], level, True)
    stopck = crossings(time, table["bankck_stop"], level, True)
    windows = []
    for t_start, interval, code in rows:
        out.append(("interval_ns", interval * 1e9))
        out.append(("code", code))
        out.append(("error_lsb", code - interval / LSB))
        sampled_start = next_after(startck, [t_start])[0]
        sampled_stop = next_after(stopck, [t_start + interval])[0]
        predicted = model_code(time, taps, level, sampled_start, sampled_stop)
        out.append(("model_error_lsb", predicted - code))
        windows.append((t_start - 1e-9, t_start - 1e-9 + CONVERSION_PERIODS * PERIOD))

    transistors, total = supply(time, table["idd"], idle_start, windows)
    out.append(("supply_idle_ua", transistors * 1e6))
    out.append(("supply_transistors_ua", total * 1e6))
    out.append(("supply_ua", total * 1e6 + digital_ua if digital_ua is not None else np.nan))

    rise, fall = stage_delays(time, taps, level, idle_start)
    for k, (r, f) in enumerate(zip(rise, fall), start=1):
        out.append((f"stage{k}_rise_ps", r * 1e12))
        out.append((f"stage{k}_fall_ps", f * 1e12))
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path(os.environ.get("SIGNOFF_ROOT", Path(__file__).resolve().parent.parent))
    try:
        table = read_table(folder / "top.txt", COLUMNS)
        digital = digital_estimate_ua(root)
        values = figures(table, digital)
    except WaveError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    if digital is None:
        print("note: the flow has given no current estimate for tdc_digital yet, so supply_ua is nan")
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
