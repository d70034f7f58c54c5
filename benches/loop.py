#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py
# Loop gain margins from closed-loop AC data
# ------------------------------------------------------------------------------
"""Post script of the loop benches.

    python3 benches/loop.py CASE.txt [CASE.txt ...]

Each file is an ngspice wrdata of the loop gain T = V(n-)/(V(n+) - V(n-)),
columns frequency, real and imaginary part. Relative names are read from
$SIGNOFF_DIR. The worst case over all files is printed as the bench figures.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trim import wrdata  # noqa: E402

ANCHOR_DB = 40.0


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_loop(path):
    """Frequency and complex loop gain of one wrdata file."""
    names, data = wrdata.read(path, names=("frequency", "real", "imaginary"))
    if names[0] != "frequency":
        raise ValueError(f"{path}: first column is {names[0]!r}, not frequency")
    if len(data) < 10:
        raise ValueError(f"{path}: fewer than ten frequencies")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency does not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
def _crossing(frequency, values, level):
    """First frequency where values fall through level, log-interpolated."""
    below = np.nonzero(values < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    upper = below[0]
    lower = upper - 1
    share = (values[lower] - level) / (values[lower] - values[upper])
    log_f = math.log10(frequency[lower]) + share * (
        math.log10(frequency[upper]) - math.log10(frequency[lower]))
    return 10 ** log_f


def margins(frequency, loop):
    """DC gain, phase margin and gain margin of one loop gain record.

    Below a few hundred hertz the closed-loop estimate of T carries the
    amplifier's common-mode error beside 1/A, so its phase there can read
    near 180 degrees. The phase is therefore anchored where |T| first falls
    under ANCHOR_DB, in the dominant-pole region, and unwrapped upwards from
    there. The DC gain is the magnitude at the lowest frequency, the
    follower's effective loop gain. Where the phase never reaches -180
    degrees, the gain margin is the attenuation at the last frequency, a
    lower bound.
    """
    magnitude_db = 20 * np.log10(np.abs(loop))
    if magnitude_db[0] <= ANCHOR_DB:
        raise ValueError(f"loop gain {magnitude_db[0]:.1f} dB at the lowest "
                         f"frequency, not above {ANCHOR_DB:g} dB")
    below = np.nonzero(magnitude_db < ANCHOR_DB)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls through 0 dB")
    anchor = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(loop[anchor:])))
    if not -180 < phase[0] < 0:
        raise ValueError(f"loop gain phase {phase[0]:.1f} deg at "
                         f"{frequency[anchor]:g} Hz, feedback sign wrong")
    frequency = frequency[anchor:]
    upper_db = magnitude_db[anchor:]

    unity = _crossing(frequency, upper_db, 0.0)
    if unity is None:
        raise ValueError("loop gain never falls through 0 dB")
    phase_at_unity = np.interp(math.log10(unity), np.log10(frequency), phase)

    turn = _crossing(frequency, phase, -180.0)
    if turn is None:
        gain_margin = -upper_db[-1]
    else:
        gain_margin = -np.interp(math.log10(turn), np.log10(frequency), upper_db)

    return {
        "dc_gain_db": float(magnitude_db[0]),
        "unity_hz": float(unity),
        "phase_margin_deg": float(180 + phase_at_unity),
        "gain_margin_db": float(gain_margin),
    }


def worst(cases):
    """Lowest of each figure over the cases."""
    names = ("dc_gain_db", "phase_margin_deg", "gain_margin_db")
    return {name: min(case[name] for case in cases) for name in names}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(arguments):
    if not arguments:
        print("loop.py: no loop gain files named", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cases = []
    try:
        for name in arguments:
            path = Path(name)
            if not path.is_absolute():
                path = folder / path
            figures = margins(*read_loop(path))
            case = path.stem
            print(f"{case}: dc gain {figures['dc_gain_db']:.1f} dB, unity "
                  f"{figures['unity_hz'] / 1e6:.2f} MHz, phase margin "
                  f"{figures['phase_margin_deg']:.1f} deg, gain margin "
                  f"{figures['gain_margin_db']:.1f} dB")
            cases.append(figures)
    except (OSError, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    for name, value in worst(cases).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
