# ------------------------------------------------------------------------------
# segmented.py
# Segmented synthesis, end-point linearity and cal arithmetic
# ------------------------------------------------------------------------------
import numbers

import numpy as np

CODES = 1024
FINE = 32
SEGMENTS = 32
KNOTS = SEGMENTS + 1

CODE = np.arange(CODES)
SEGMENT_OF = CODE // FINE
POSITION_OF = CODE % FINE


class TrimError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def readings(name, values, count):
    """A vector of count finite voltages, or TrimError naming the input."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise TrimError(f"{name}: not a vector of numbers") from None
    if array.dtype.kind not in "iuf":
        raise TrimError(f"{name}: not a vector of numbers ({array.dtype} given)")
    if array.ndim != 1:
        raise TrimError(f"{name}: shape {array.shape}, a vector of {count} expected")
    if len(array) != count:
        raise TrimError(f"{name}: {array.size} readings, {count} expected")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        bad = int(np.nonzero(~np.isfinite(array))[0][0])
        raise TrimError(f"{name}: reading {bad} is not finite ({array[bad]})")
    return array


def reading(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name}: not a number ({value!r:.60})")
    value = float(value)
    if not np.isfinite(value):
        raise TrimError(f"{name}: not finite ({value})")
    return value


# ------------------------------------------------------------------------------
# Fine pattern and tap 32
# ------------------------------------------------------------------------------
# The pattern of one segment is stretched between every pair of taps, as in
# "A 16-bit Resistor String DAC with Full-Calibration at Final Test",
# section 4.2. Code 1023 is node 1 of segment 31, one LSB short of tap 32,
# so tap 32 is rebuilt from that reading and the pattern. Stretching segment
# 31 up to code 1023 instead leaves a perfect part near 1 LSB off after trim.
def fine_pattern(segment_v, far_tap_v, segment):
    """g(n), n = 0..32, the fraction from buffer E's end, from one segment's codes."""
    ends = far_tap_v - segment_v[0]
    if not ends > 0:
        raise TrimError(f"segment_v: tap {segment + 1} reads {far_tap_v:.6f} V, not above "
                        f"code {FINE * segment} at {segment_v[0]:.6f} V")
    share = np.append((segment_v - segment_v[0]) / ends, 1.0)
    if np.any(np.diff(share) <= 0):
        bad = int(np.nonzero(np.diff(share) <= 0)[0][0])
        raise TrimError(f"segment_v: code {FINE * segment + bad + 1} does not rise above the "
                        "code below it, so the fine pattern is meaningless")
    if segment % 2:
        return 1.0 - share[::-1]
    return share


def rebuild_tap32(tap31_v, code_1023_v, pattern):
    """Tap 32 from code 1023, which lies at 1 - g(1) of the way up from tap 31."""
    return tap31_v + (code_1023_v - tap31_v) / (1.0 - pattern[1])


# ------------------------------------------------------------------------------
# Synthetic curve
# ------------------------------------------------------------------------------
def position_share(pattern):
    """Fraction of the way from tap k to tap k+1 at every code."""
    even = pattern[POSITION_OF]
    odd = 1.0 - pattern[FINE - POSITION_OF]
    return np.where(SEGMENT_OF % 2 == 0, even, odd)


def synthesise(taps_v, pattern):
    """All 1024 outputs from the 33 taps and the fine pattern."""
    taps_v = np.asarray(taps_v, dtype=float)
    low, high = taps_v[SEGMENT_OF], taps_v[SEGMENT_OF + 1]
    return low + position_share(pattern) * (high - low)


# ------------------------------------------------------------------------------
# End-point linearity
# ------------------------------------------------------------------------------
def endpoint_linearity(volts):
    """End-point LSB, INL at every code and DNL between neighbours, in that LSB.

    These are the end-point equations of "A 16-bit Resistor String DAC with
    Full-Calibration at Final Test", section 4.2.
    """
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or len(volts) < 2:
        raise TrimError(f"volts: {volts.size} values, at least 2 expected")
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if not lsb > 0:
        raise TrimError(f"volts: end-point line falls ({lsb:.3e} V a code)")
    inl = (volts - volts[0]) / lsb - np.arange(len(volts))
    dnl = np.diff(inl)
    return lsb, inl, dnl


def peak(values):
    """Largest magnitude, whichever its sign."""
    return float(np.max(np.abs(values)))


# ------------------------------------------------------------------------------
# Cal arithmetic of the logic
# ------------------------------------------------------------------------------
def correction(knots, code=None):
    """Y(C) = Y_k + (((Y_k+1 - Y_k) * f) >>> 5) for one code, a list of codes, or all."""
    knots = np.asarray(knots)
    if knots.shape != (KNOTS,) or not np.issubdtype(knots.dtype, np.integer):
        raise TrimError(f"knots: {knots.size} values of {knots.dtype}, "
                        f"{KNOTS} integers expected")
    if knots.min() < -128 or knots.max() > 127:
        raise TrimError("knots: outside -128..127")
    codes = CODE if code is None else np.asarray(code)
    if np.any(codes < 0) or np.any(codes >= CODES):
        raise TrimError(f"code: outside 0..{CODES - 1}")
    segment, position = codes // FINE, codes % FINE
    low = knots[segment].astype(np.int64)
    high = knots[segment + 1].astype(np.int64)
    values = low + (((high - low) * position) >> 5)
    return int(values) if values.ndim == 0 else values
