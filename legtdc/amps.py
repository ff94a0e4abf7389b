"""Loop gain of the pump amplifiers: `python3 -m legtdc.amps` after the amps bench.

`python3 -m legtdc.amps open CELL_NETLIST OUT` writes the pump with its amplifier loop cut at the
gate of the feedback input, which the bench drives through its injection sources.
"""

import math
import os
import re
import sys

import numpy as np

from .waves import WaveError, load_wrdata, logical_lines, run_post

CELL = "cp"
OPEN_CELL = "cp_open"
NODE = "vdum"
CUT = "fb"
# at lock each pump is idle, or has UP and DN on together for the reset pulse
STATES = {"s0": "idle", "s1": "both"}
# VCTRL as a fraction of the supply, across the control range that holds every corner's lock point
FRACTIONS = ("0.4", "0.6", "0.8")


def open_loop(text, cell=CELL, node=NODE, cut=CUT, name=OPEN_CELL):
    """The subcircuit `cell` renamed to `name`, with the one gate on `node` moved to a new net `cut`.

    Both `node` and `cut` become ports after the cell's own, so a bench can put a series source
    between them and keep the DC path.
    """
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)]
    if len(starts) != 1:
        raise WaveError(f"expected one .subckt {cell}, found {len(starts)}")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[k])]
    if not ends:
        raise WaveError(f".subckt {cell} has no .ends")
    body = lines[start + 1:ends[0]]
    ports = lines[start].split()[2:]
    if node in ports or cut in ports:
        raise WaveError(f"{node} or {cut} is already a port of {cell}")

    gates = []
    for k, line in enumerate(body):
        fields = line.split()
        # kit devices are subcircuits: X name drain gate source body model
        if fields and fields[0][0] in "xX" and len(fields) > 5 and "fet" in fields[5] and fields[2] == node:
            gates.append(k)
    if len(gates) != 1:
        raise WaveError(f"expected one transistor gate on {node} in {cell}, found {len(gates)}")
    fields = body[gates[0]].split()
    fields[2] = cut
    body[gates[0]] = " ".join(fields)
    if not any(node in line.split()[1:] for line in body):
        raise WaveError(f"{node} is not a net of {cell}")
    header = f".subckt {name} " + " ".join(ports + [node, cut])
    return "\n".join([f"* {cell} with its amplifier loop cut at the gate on {node}", header] + body
                     + [f".ends {name}", ""])


def loop_gain(vx, vy, current):
    """Middlebrook's double injection.

    vx and vy are the voltages on the return side (the amplifier output) and the forward side
    (the cut gate) with the series source driven, and current is the series source's current from
    the forward to the return side with 1 A injected into the forward side. The two ratios combine
    into T = (Tv Ti - 1) / (Tv + Ti + 2), exact for a loop that is bilateral at the cut.
    """
    tv = -vx / vy
    ti = current / (1 - current)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Lowest phase margin over the unity-gain crossings, with the phase unwrapped from the lowest frequency.

    A loop whose gain starts below one or never falls to one has no margin to give, so that fails.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise WaveError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above one")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # negative feedback: the loop gain starts near zero degrees, not near 180
    if abs(phase[0]) > 90:
        raise WaveError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: not negative feedback")
    down = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(down) == 0:
        raise WaveError("the loop gain never falls to one")
    margins = []
    for k in np.nonzero((magnitude[:-1] - 1) * (magnitude[1:] - 1) <= 0)[0]:
        # interpolate the crossing in log magnitude against log frequency
        m0, m1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
        share = 0.0 if m0 == m1 else m0 / (m0 - m1)
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    return min(margins)


def complex_columns(path, names):
    """Columns of a wrdata file of complex vectors: frequency, then each vector's real and imaginary parts."""
    header, data = load_wrdata(path)
    # wr_singlescale with complex vectors writes the scale then real and imaginary columns
    if data.size == 0 or data.shape[1] != 1 + 2 * len(names):
        raise WaveError(f"{path} does not hold {len(names)} complex columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    if len(header) != data.shape[1] or [word.lower() for word in header[1::2]] != [name.lower() for name in names]:
        raise WaveError(f"{path} names its columns {header}, not {names}")
    columns = {"frequency": data[:, 0]}
    for k, name in enumerate(names):
        columns[name] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
    if np.any(np.diff(columns["frequency"]) <= 0) or columns["frequency"][0] <= 0:
        raise WaveError(f"{path}: the frequencies do not rise from above zero")
    return columns


def amplifier_figures(folder, fractions=FRACTIONS):
    """Lowest phase margin, lowest loop gain at the lowest frequency, and the unity-gain range.

    Each is taken over both states and every control voltage of the bench.
    """
    margins, gains, unity = [], [], []
    for fraction in fractions:
        for state in STATES:
            label = f"{state}_{fraction}"
            voltage = complex_columns(os.path.join(folder, f"amps_{label}_v.txt"), ["v(vdum)", "v(fb)"])
            current = complex_columns(os.path.join(folder, f"amps_{label}_i.txt"), ["i(vinj)"])
            frequency = voltage["frequency"]
            if len(frequency) != len(current["frequency"]) or not np.allclose(frequency, current["frequency"]):
                raise WaveError(f"amps_{label}: the two injection runs do not share their frequencies")
            gain = loop_gain(voltage["v(vdum)"], voltage["v(fb)"], current["i(vinj)"])
            margins.append(phase_margin(frequency, gain))
            gains.append(20 * math.log10(abs(gain[0])))
            unity.append(frequency[np.nonzero(np.abs(gain) <= 1)[0][0]])
    return dict(phase_margin_deg=min(margins), loop_gain_db=min(gains),
                unity_min_mhz=min(unity) / 1e6, unity_max_mhz=max(unity) / 1e6)


def main(argv):
    if len(argv) == 4 and argv[1] == "open":
        try:
            with open(argv[2]) as stream:
                text = open_loop(stream.read())
        except (OSError, WaveError) as error:
            print(f"amps: {error}", file=sys.stderr)
            return 1
        os.makedirs(os.path.dirname(argv[3]) or ".", exist_ok=True)
        with open(argv[3], "w") as stream:
            stream.write(text)
        return 0
    if len(argv) != 1:
        print("usage: python3 -m legtdc.amps [open CELL_NETLIST OUT]", file=sys.stderr)
        return 2
    return run_post("amps", amplifier_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
