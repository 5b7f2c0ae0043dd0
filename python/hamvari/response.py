# ----------------------------------------------------------------------
# response.py  bandwidth and peaking of a frequency response
# ----------------------------------------------------------------------

import numpy as np

from .worst import worst

HALF_POWER_DB = 10.0 * np.log10(2.0)


def _response_db(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise ValueError("freq and h must be one-dimensional and of one length")
    if freq.size < 2:
        raise ValueError("a response needs at least 2 points")
    if not (np.isfinite(freq).all() and np.isfinite(h).all()):
        raise ValueError("freq and h must be finite (NaN or inf found)")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise ValueError("|h| is zero at some frequency")
    return freq, 20.0 * np.log10(magnitude)


def _reference_db(freq, level_db, ref_freq):
    if not freq[0] <= ref_freq <= freq[-1]:
        raise ValueError(f"ref_freq {ref_freq:g} Hz is outside the data "
                         f"({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(np.log10(ref_freq), np.log10(freq), level_db))


def bandwidth(freq, h, ref_freq=1e6):
    """Frequency in Hz where |h| has fallen by half power (3.01 dB) from
    its value at ref_freq.

    The first downward crossing above ref_freq is taken, interpolated
    linearly in dB over log frequency. h can be complex or a magnitude.
    """
    freq, level_db = _response_db(freq, h)
    threshold = _reference_db(freq, level_db, ref_freq) - HALF_POWER_DB

    # walk up from the reference point
    above = freq > ref_freq
    log_freq = np.concatenate(([np.log10(ref_freq)], np.log10(freq[above])))
    level = np.concatenate(([threshold + HALF_POWER_DB], level_db[above]))
    below = np.nonzero(level <= threshold)[0]
    if below.size == 0:
        raise ValueError(f"|h| never falls by {HALF_POWER_DB:.2f} dB "
                         f"between {ref_freq:g} and {freq[-1]:g} Hz")

    upper = below[0]
    lower = upper - 1
    fraction = (level[lower] - threshold) / (level[lower] - level[upper])
    return float(10.0 ** (log_freq[lower]
                          + fraction * (log_freq[upper] - log_freq[lower])))


def peaking(freq, h, ref_freq=1e6):
    """Largest rise in dB of |h| above its value at ref_freq, taken over
    the points above ref_freq, or 0 when |h| never rises.
    """
    freq, level_db = _response_db(freq, h)
    reference = _reference_db(freq, level_db, ref_freq)
    above = level_db[freq >= ref_freq]
    return max(0.0, float(above.max() - reference))


def lowest_bandwidth(curves, ref_freq=1e6):
    """Key and -3 dB frequency of the narrowest of several responses,
    given as a mapping of key to (freq, h).  A response that never falls
    by half power fails the whole pick."""
    if not curves:
        raise ValueError("no responses to pick from")
    keys = list(curves)
    widths = [bandwidth(*curves[key], ref_freq=ref_freq) for key in keys]
    index, value = worst(widths, "min")
    return keys[index], value
