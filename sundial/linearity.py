"""Reduction of DC conversions to a fitted line, offset and gain error."""

import numpy as np

BITS = 10
CODES = 2**BITS
FULL_SCALE = 3.0  # differential volts, +/-1.5 V
LSB = FULL_SCALE / CODES


def _codes(codes, count=None, bits=BITS):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty 1-D list")
    if codes.dtype.kind not in "iu":
        if codes.dtype.kind != "f" or not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("every code must be a whole number")
        codes = codes.astype(int)
    if np.any(codes < 0) or np.any(codes >= 2**bits):
        raise ValueError(f"a code lies outside 0 to {2**bits - 1}")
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



def _levels(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D list")
    if values.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be numbers")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} hold a value that is not finite")
    return values


def transition_linearity(transitions, bits=BITS):
    """DNL and INL (LSB) of codes 1 to 2^bits - 2 from the 2^bits - 1 transition levels.

    The LSB is the mean width of the inner codes, so the line runs through the
    first and the last transition. INL of code k is the distance of its upper
    transition from that line, which is the running sum of the DNL and is zero
    for the last inner code. A code that never occurs has DNL -1, and a
    transition below the one before it shows as DNL below -1.
    """
    transitions = _levels(transitions, "transitions")
    if transitions.size != 2**bits - 1:
        raise ValueError(f"{transitions.size} transitions for a {bits}-bit converter, which has {2**bits - 1}")
    span = transitions[-1] - transitions[0]
    if not span > 0:
        raise ValueError("the last transition does not lie above the first, which fixes no LSB")

    lsb = span / (2**bits - 2)
    dnl = np.diff(transitions) / lsb - 1
    inl = np.cumsum(dnl)
    inl[-1] = 0.0
    return dnl, inl


def density_linearity(codes, bits=BITS):
    """DNL and INL (LSB) of codes 1 to 2^bits - 2 from a code-density record.

    The record is a slow uniform ramp that overdrives both ends, so each inner
    code's count is proportional to its width. The end codes are dropped.
    """
    codes = _codes(codes, bits=bits)
    top = 2**bits - 1

    hits = np.bincount(codes, minlength=top + 1)
    if hits[0] == 0 or hits[top] == 0:
        raise ValueError(f"the record does not reach both end codes (0 and {top}), so the ramp is truncated")
    inner = hits[1:top]
    if inner.mean() < 4:
        raise ValueError(f"{inner.mean():.2f} hits per inner code on average, fewer than 4")
    return transition_linearity(np.cumsum(hits[:-1]), bits)


def _aliased(frequency_bin, count):
    folded = frequency_bin % count
    return int(min(folded, count - folded))


def tone_figures(samples, tone_bin, harmonics=5):
    """Spectral figures of a coherent record of one tone, in codes or volts.

    The record holds exactly tone_bin periods and is taken without a window.
    DC is left out. Harmonics 2 to `harmonics` are folded into 0 to N/2; one
    that lands on DC or on the tone itself is listed under "excluded" and left
    out of THD, and harmonics that share a bin count once.
    """
    samples = _levels(samples, "samples")
    count = samples.size
    if count < 16:
        raise ValueError(f"a record of {count} samples is too short")
    if isinstance(tone_bin, bool) or int(tone_bin) != tone_bin:
        raise ValueError("the tone bin must be a whole number")
    tone_bin = int(tone_bin)
    if not 1 <= tone_bin < count / 2:
        raise ValueError(f"tone bin {tone_bin} lies outside 1 to {count / 2 - 1:g}")
    if np.gcd(tone_bin, count) != 1:
        raise ValueError(f"tone bin {tone_bin} shares a factor with the record length {count}")
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError("harmonics must be a whole number of 2 or more")

    # One-sided power per bin, so that a sine of amplitude A gives A^2 / 2.
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    spectrum[1:(count + 1) // 2] *= 2
    spectrum[0] = 0.0
    signal = spectrum[tone_bin]
    if not signal > 0:
        raise ValueError("the record holds no tone at its tone bin")

    harmonic_bins, excluded = {}, []
    for order in range(2, int(harmonics) + 1):
        where = _aliased(order * tone_bin, count)
        harmonic_bins[order] = where
        if where in (0, tone_bin):
            excluded.append(order)
    distortion_bins = sorted({where for order, where in harmonic_bins.items() if order not in excluded})
    distortion = float(np.sum(spectrum[distortion_bins]))

    spurs = spectrum.copy()
    spurs[tone_bin] = 0.0
    noise_and_distortion = float(np.sum(spurs))
    noise = noise_and_distortion - distortion

    with np.errstate(divide="ignore"):
        def decibels(ratio):
            return float(10 * np.log10(ratio))

        sndr = decibels(signal / noise_and_distortion)
        figures = {
            "sndr_db": sndr,
            "snr_db": decibels(signal / max(noise, 0.0)),
            "thd_dbc": decibels(distortion / signal),
            "sfdr_db": decibels(signal / spurs.max()),
            "enob": (sndr - 1.76) / 6.02,
            "signal_bin": tone_bin,
            "spur_bin": int(np.argmax(spurs)),
            "harmonic_bins": harmonic_bins,
            "harmonic_dbc": {order: decibels(spectrum[where] / signal) for order, where in harmonic_bins.items()
                             if order not in excluded},
            "excluded": excluded,
        }
    return figures


def coherent_bin(count, near_fraction):
    """The odd bin, coprime with the record length, nearest near_fraction of it."""
    if int(count) != count or count < 16:
        raise ValueError(f"a record of {count} samples is too short")
    count = int(count)
    if not 0 < near_fraction < 0.5:
        raise ValueError("the tone must lie between DC and Nyquist")
    target = near_fraction * count
    candidates = [b for b in range(1, (count + 1) // 2) if b % 2 == 1 and np.gcd(b, count) == 1]
    return min(candidates, key=lambda b: (abs(b - target), b))
