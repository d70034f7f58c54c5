# ------------------------------------------------------------------------------
# fit.py
# Knot fit, peak equalising, rounding and refinement
# ------------------------------------------------------------------------------
import numpy as np
import scipy.linalg

from .segmented import (CODE, CODES, FINE, KNOTS, POSITION_OF, SEGMENT_OF, correction,
                        endpoint_linearity, peak)

KNOT_MIN = -128
KNOT_MAX = 127
EQUALISE_PASSES = 100
EQUALISE_TOLERANCE = 0.01
STALL_PASSES = 5
STALL_LSB = 0.002
EQUALISE_RANGE = 256.0
GRID = 129
REFINE_PASSES = 4


# ------------------------------------------------------------------------------
# Continuous model of the correction
# ------------------------------------------------------------------------------
def interpolation():
    """Y(C) without the floor, as a 1024 x 33 matrix on the knots."""
    matrix = np.zeros((CODES, KNOTS))
    share = POSITION_OF / FINE
    matrix[CODE, SEGMENT_OF] = 1.0 - share
    matrix[CODE, SEGMENT_OF + 1] += share
    return matrix


def off_line(values):
    """Values less their least-squares line over the codes."""
    return values - LINE @ (LINE.T @ values)


INTERPOLATION = interpolation()
SHARE = POSITION_OF / FINE
KNOT_INDEX = np.arange(KNOTS)
LINE = scipy.linalg.qr(np.column_stack((np.ones(CODES), CODE / CODES)), mode="economic")[0]
# minimum-norm pseudo-inverse, since constant and ramp knots are invisible
FIT = scipy.linalg.pinv(off_line(INTERPOLATION))


def remove_null(knots):
    """Knots less their least-squares constant and ramp, which only move offset and gain."""
    basis = np.column_stack((np.ones(KNOTS), KNOT_INDEX))
    coefficients = scipy.linalg.lstsq(basis, knots)[0]
    return knots - basis @ coefficients


def interpolate(knots):
    """INTERPOLATION @ knots by indexing, which keeps the inner loops off BLAS threads."""
    knots = np.asarray(knots, dtype=float)
    return knots[SEGMENT_OF] + (knots[SEGMENT_OF + 1] - knots[SEGMENT_OF]) * SHARE


def corrected(volts, step_v, knots):
    return volts + step_v * interpolate(knots)


def continuous_inl(volts, step_v, knots):
    return endpoint_linearity(corrected(volts, step_v, knots))[1]


# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------
def least_squares(volts, step_v):
    """Knots, in steps, that bring the curve nearest to its best-fit line.

    A joint fit of all 33 knots in place of the nulling at the knots of
    "A 16-bit Resistor String DAC with Full-Calibration at Final Test",
    section 4.3, step 1.
    """
    return remove_null(-(FIT @ off_line(volts)) / step_v)


# ------------------------------------------------------------------------------
# Peak equalising
# ------------------------------------------------------------------------------
def region(knot):
    """Codes of the segments on either side of a knot."""
    return np.arange(max(0, FINE * (knot - 1)), min(CODES, FINE * (knot + 1)))


def equalising_shift(residual, weight):
    """Shift, in steps, that makes the largest rise and the largest fall equal."""
    def balance(shifts):
        moved = residual[None, :] + shifts[:, None] * weight[None, :]
        return moved.max(axis=1) + moved.min(axis=1)

    # balance rises with the shift and is piecewise linear, so two grids and
    # a linear step inside the last bracket find its zero
    if balance(np.zeros(1))[0] == 0.0:
        return 0.0
    low, high = -EQUALISE_RANGE, EQUALISE_RANGE
    for _ in range(2):
        shifts = np.linspace(low, high, GRID)
        values = balance(shifts)
        above = int(np.searchsorted(values, 0.0))
        above = min(max(above, 1), GRID - 1)
        low, high = shifts[above - 1], shifts[above]
    ends = balance(np.array([low, high]))
    if ends[1] == ends[0]:
        return float(low)
    return float(low - ends[0] * (high - low) / (ends[1] - ends[0]))


def equalise_peaks(volts, step_v, knots):
    """Inner knots moved in turn until each pair of segments has equal peaks.

    These are steps 2 and 3 of "A 16-bit Resistor String DAC with
    Full-Calibration at Final Test", section 4.3, against the end-point line.
    Knots 0 and 32 stay, since with the inner knots free they only set
    offset and gain. Passes stop when no knot moves by EQUALISE_TOLERANCE
    steps, or when the peak INL has gained less than STALL_LSB over the last
    STALL_PASSES passes. Returns the knots of the lowest peak met, and the
    passes made.
    """
    knots = np.array(knots, dtype=float)
    best, best_peak = knots.copy(), peak(continuous_inl(volts, step_v, knots))
    history = [best_peak]
    for passes in range(1, EQUALISE_PASSES + 1):
        largest = 0.0
        for knot in range(1, KNOTS - 1):
            curve = corrected(volts, step_v, knots)
            lsb = (curve[-1] - curve[0]) / (CODES - 1)
            residual = curve - curve[0] - lsb * CODE
            codes = region(knot)
            weight = INTERPOLATION[codes, knot] * step_v
            shift = equalising_shift(residual[codes], weight)
            knots[knot] += shift
            largest = max(largest, abs(shift))
        level = peak(continuous_inl(volts, step_v, knots))
        history.append(level)
        if level < best_peak:
            best, best_peak = knots.copy(), level
        stalled = (len(history) > STALL_PASSES
                   and history[-1 - STALL_PASSES] - best_peak < STALL_LSB)
        if largest < EQUALISE_TOLERANCE or stalled:
            break
    return remove_null(best), passes


# ------------------------------------------------------------------------------
# Rounding and clamping
# ------------------------------------------------------------------------------
def recentre(knots):
    """Knots less the constant and ramp that minimise the largest knot, centred on -0.5."""
    # the spread of knots - ramp * k is convex and piecewise linear in the
    # ramp, so its least value lies at the slope between some pair of knots
    first, second = np.triu_indices(KNOTS, 1)
    ramps = (knots[second] - knots[first]) / (second - first)
    levelled = knots[None, :] - ramps[:, None] * KNOT_INDEX[None, :]
    spread = levelled.max(axis=1) - levelled.min(axis=1)
    best = int(np.argmin(spread))
    middle = (levelled[best].max() + levelled[best].min()) / 2
    return levelled[best] - middle - 0.5


def round_knots(knots):
    """Signed 8-bit knots, the indices that had to be clamped, and whether recentred."""
    rounded = np.rint(knots)
    recentred = bool(rounded.min() < KNOT_MIN or rounded.max() > KNOT_MAX)
    if recentred:
        rounded = np.rint(recentre(np.asarray(knots, dtype=float)))
    clamped = [int(index) for index in np.nonzero((rounded < KNOT_MIN)
                                                  | (rounded > KNOT_MAX))[0]]
    return np.clip(rounded, KNOT_MIN, KNOT_MAX).astype(int), clamped, recentred


# ------------------------------------------------------------------------------
# Integer refinement
# ------------------------------------------------------------------------------
def trimmed(volts, step_v, knots):
    """Predicted outputs with the logic's own integer correction."""
    return volts + step_v * correction(knots)


def score(volts, step_v, knots):
    inl = endpoint_linearity(trimmed(volts, step_v, knots))[1]
    return peak(inl), float(np.sqrt(np.mean(inl ** 2)))


def refine(volts, step_v, knots):
    """Single-step knot moves kept while they lower the peak INL, the RMS breaking ties."""
    knots = np.array(knots, dtype=int)
    best = score(volts, step_v, knots)
    for _ in range(REFINE_PASSES):
        improved = False
        for knot in range(KNOTS):
            for move in (1, -1):
                trial = knots.copy()
                trial[knot] += move
                if not KNOT_MIN <= trial[knot] <= KNOT_MAX:
                    continue
                result = score(volts, step_v, trial)
                if result < best:
                    knots, best, improved = trial, result, True
        if not improved:
            break
    return knots


# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------
def solve(volts, step_v):
    """Integer knots of a synthetic curve: fitted, equalised, rounded and refined.

    Returns the knots, the clamped indices, whether the knots were recentred
    and the equalising passes.
    """
    fitted = least_squares(volts, step_v)
    equalised, passes = equalise_peaks(volts, step_v, fitted)
    knots, clamped, recentred = round_knots(equalised)
    return refine(volts, step_v, knots), clamped, recentred, passes
