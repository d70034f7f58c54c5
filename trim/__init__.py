# ------------------------------------------------------------------------------
# __init__.py
# Final-test trim of crudac's 33 knots
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from . import fit
from .segmented import (CODES, FINE, KNOTS, SEGMENTS, TrimError, correction,
                        endpoint_linearity, fine_pattern, peak, readings, reading,
                        rebuild_tap32, synthesise)

STEP_MIN_V = 50e-6
STEP_MAX_V = 75e-6

__all__ = ["CODES", "KNOTS", "TrimError", "TrimResult", "trim_part", "correction",
           "endpoint_linearity"]


@dataclass
class TrimResult:
    knots: np.ndarray
    clamped: list
    step_ok: bool
    messages: list
    synthetic_v: np.ndarray
    corrected_v: np.ndarray
    inl_before_lsb: float
    inl_after_lsb: float
    dnl_before_lsb: float
    dnl_after_lsb: float
    inl_before: np.ndarray
    dnl_before: np.ndarray
    inl_after: np.ndarray
    dnl_after: np.ndarray
    tap32_v: float
    pattern: np.ndarray
    step_v: float
    equalise_passes: int


def trim_part(taps_v, code_1023_v, segment_v, step_v, segment=0):
    """Knots for one part from the outputs at codes 32k and 1023, one segment and the step."""
    # inputs
    taps = readings("taps_v", taps_v, SEGMENTS)
    top = reading("code_1023_v", code_1023_v)
    codes = readings("segment_v", segment_v, FINE)
    step = reading("step_v", step_v)
    if isinstance(segment, bool) or not isinstance(segment, (int, np.integer)):
        raise TrimError(f"segment: not a whole number ({segment!r})")
    if not 0 <= segment < SEGMENTS - 1:
        raise TrimError(f"segment: {segment} is outside 0..{SEGMENTS - 2}; segment 31 "
                        "ends at tap 32, which no code reaches")
    if not step > 0:
        raise TrimError(f"step_v: cal step {step * 1e6:.3f} uV is not positive")
    if np.any(np.diff(taps) <= 0):
        bad = int(np.nonzero(np.diff(taps) <= 0)[0][0])
        raise TrimError(f"taps_v: code {FINE * (bad + 1)} does not rise above "
                        f"code {FINE * bad}")
    if not top > taps[-1]:
        raise TrimError(f"code_1023_v: {top:.6f} V does not rise above code 992")

    messages = []
    step_ok = STEP_MIN_V <= step <= STEP_MAX_V
    if not step_ok:
        messages.append(f"cal step {step * 1e6:.2f} uV is outside "
                        f"{STEP_MIN_V * 1e6:.0f} to {STEP_MAX_V * 1e6:.0f} uV")
    if abs(codes[0] - taps[segment]) > 1e-6:
        messages.append(f"code {FINE * segment} reads {codes[0]:.6f} V in segment_v and "
                        f"{taps[segment]:.6f} V in taps_v")

    # synthesis
    pattern = fine_pattern(codes, taps[segment + 1], segment)
    tap32 = rebuild_tap32(taps[-1], top, pattern)
    synthetic = synthesise(np.append(taps, tap32), pattern)

    # knots
    knots, clamped, recentred, passes = fit.solve(synthetic, step)
    if recentred:
        messages.append("knots moved by a constant and a ramp to fit -128..127, "
                        "which changes offset and gain")
    if clamped:
        messages.append("knots clamped to -128..127: " + ", ".join(map(str, clamped)))

    # prediction
    corrected = fit.trimmed(synthetic, step, knots)
    _, inl_before, dnl_before = endpoint_linearity(synthetic)
    _, inl_after, dnl_after = endpoint_linearity(corrected)
    return TrimResult(knots=knots, clamped=clamped, step_ok=step_ok, messages=messages,
                      synthetic_v=synthetic, corrected_v=corrected,
                      inl_before_lsb=peak(inl_before), inl_after_lsb=peak(inl_after),
                      dnl_before_lsb=peak(dnl_before), dnl_after_lsb=peak(dnl_after),
                      inl_before=inl_before, dnl_before=dnl_before,
                      inl_after=inl_after, dnl_after=dnl_after, tap32_v=float(tap32),
                      pattern=pattern, step_v=step, equalise_passes=passes)
