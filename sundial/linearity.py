"""Reduction of DC conversions to a fitted line, offset and gain error."""

import numpy as np

BITS = 10
CODES = 2**BITS
FULL_SCALE = 3.0  # differential volts, +/-1.5 V
LSB = FULL_SCALE / CODES


def _codes(codes, count=None):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty 1-D list")
    if codes.dtype.kind not in "iu":
        if codes.dtype.kind != "f" or not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("every code must be a whole number")
        codes = codes.astype(int)
    if np.any(codes < 0) or np.any(codes >= CODES):
        raise ValueError(f"a code lies outside 0 to {CODES - 1}")
    if count is not None and codes.size != count:
        raise ValueError(f"{codes.size} codes for {count} inputs")
    return codes


def line_fit(levels, codes):
    """Fit code = a + b * level (volts) to DC conversions.

    Returns the largest distance of a code from the line (LSB), the offset of
    the line from the ideal one (LSB, at 0 V) and its gain error (percent).
    The ideal transfer of a mid-rise quantiser, code = level / LSB + 511.5,
    has no offset and no gain error.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("a line needs three or more finite levels")
    if np.ptp(levels) < 10 * LSB:
        raise ValueError("the levels span less than 10 LSB, which fixes no gain")
    codes = _codes(codes, levels.size)

    slope, intercept = np.polyfit(levels, codes.astype(float), 1)
    residual = codes - (intercept + slope * levels)
    line_error = float(np.max(np.abs(residual)))
    offset = float(intercept - (CODES / 2 - 0.5))
    gain_error = float((slope * LSB - 1.0) * 100.0)
    return line_error, offset, gain_error

