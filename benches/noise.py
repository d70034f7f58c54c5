#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py
# Output noise and supply rejection figures
# ------------------------------------------------------------------------------
"""Post script of the noise bench.

    python3 benches/noise.py [noise.txt]

The spectra default to noise.txt in $SIGNOFF_DIR, as benches/noise.sp writes
them: frequency, the output noise density, the same referred to the supply
source, and the two parts of R_f's contribution, all in V/rtHz. Figures are
printed as 'name = number'; any fault in the input exits 1.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trim import wrdata  # noqa: E402

COLUMNS = ("onoise_spectrum", "inoise_spectrum", "rf_body", "rf_head")
LOWEST_HZ = 0.1
HIGHEST_HZ = 1e6
SPOTS_HZ = {"noise_1k_nv": 1e3, "noise_10k_nv": 1e4}
BANDS_HZ = {"noise_lf_uv": (0.1, 10.0), "noise_wide_uv": (1.0, 1e6)}
PSRR_HZ = {"psrr_1k_db": 1e3, "psrr_100k_db": 1e5}
RF_HZ = 1e4


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_spectra(path):
    """Frequency and the named columns of the deck's wrdata file."""
    table = wrdata.read(path, required=("frequency",) + COLUMNS)
    spectra = {name: table.column(name) for name in ("frequency",) + COLUMNS}
    frequency = spectra["frequency"]
    if len(frequency) < 10:
        raise NoiseError(f"{path}: fewer than ten frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency does not rise")
    if frequency[0] > LOWEST_HZ * (1 + 1e-6) or frequency[-1] < HIGHEST_HZ * (1 - 1e-6):
        raise NoiseError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {LOWEST_HZ:g} to {HIGHEST_HZ:g} Hz")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if not np.all(spectra[name] > 0):
            raise NoiseError(f"{path}: {name} is not positive at every frequency")
    for name in ("rf_body", "rf_head"):
        if np.any(spectra[name] < 0):
            raise NoiseError(f"{path}: {name} is negative")
    return spectra


# ------------------------------------------------------------------------------
# Spectrum arithmetic
# ------------------------------------------------------------------------------
def spot(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes."""
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{at:g} Hz lies outside the spectrum")
    log_at = math.log(at)
    return float(np.exp(np.interp(log_at, np.log(frequency), np.log(density))))


def integrate(frequency, density, low, high):
    """RMS over [low, high] of a density, each interval taken as a power law."""
    if not high > low:
        raise NoiseError(f"empty band {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([spot(frequency, density, at) for at in points]) ** 2

    total = 0.0
    for start, end, first, last in zip(points[:-1], points[1:], power[:-1], power[1:]):
        ratio = end / start
        slope = math.log(last / first) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += first * start * math.log(ratio)
        else:
            total += first * start * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def psrr_db(gain):
    """Supply rejection in dB from the supply-to-output gain."""
    return -20 * np.log10(gain)


def figures(spectra):
    frequency = spectra["frequency"]
    output = spectra["onoise_spectrum"]
    gain = output / spectra["inoise_spectrum"]
    rf = np.hypot(spectra["rf_body"], spectra["rf_head"])

    result = {}
    for name, at in SPOTS_HZ.items():
        result[name] = spot(frequency, output, at) * 1e9
    for name, (low, high) in BANDS_HZ.items():
        result[name] = integrate(frequency, output, low, high) * 1e6
    for name, at in PSRR_HZ.items():
        result[name] = float(psrr_db(spot(frequency, gain, at)))

    # a noiseless resistor model would leave R_f at zero
    rf_spot = np.interp(math.log(RF_HZ), np.log(frequency), rf)
    if not rf_spot > 0:
        raise NoiseError("R_f shows no thermal noise at 10 kHz")
    result["noise_rf_10k_nv"] = float(rf_spot) * 1e9
    return result


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    name = argv[1] if len(argv) == 2 else "noise.txt"
    path = Path(name)
    if not path.is_absolute():
        folder = os.environ.get("SIGNOFF_DIR")
        if len(argv) == 1 and not folder:
            print("noise.py: no spectra given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        path = Path(folder or ".") / path
    try:
        spectra = read_spectra(path)
        result = figures(spectra)
    except (OSError, ValueError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1

    frequency, output = spectra["frequency"], spectra["onoise_spectrum"]
    for at in (0.1, 1.0, 10.0, 100.0, 3e5, 1e6):
        print(f"# {at:9.3g} Hz  {spot(frequency, output, at) * 1e9:9.2f} nV/rtHz")
    for key, number in result.items():
        print(f"{key} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
