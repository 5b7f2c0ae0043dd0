# ----------------------------------------------------------------------
# line.py  least-squares dB line over gain codes
# ----------------------------------------------------------------------

import numpy as np


def _points(codes, gains_db):
    codes = np.asarray(codes, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if codes.ndim != 1 or gains_db.ndim != 1:
        raise ValueError("codes and gains must be one-dimensional")
    if codes.size != gains_db.size:
        raise ValueError(f"{codes.size} codes but {gains_db.size} gains")
    if codes.size < 3:
        raise ValueError(f"a law needs at least 3 points, got {codes.size}")
    if not (np.isfinite(codes).all() and np.isfinite(gains_db).all()):
        raise ValueError("codes and gains must be finite (NaN or inf found)")
    if np.ptp(codes) == 0:
        raise ValueError("every point has the same code")
    return codes, gains_db


def fit(codes, gains_db):
    """Least-squares line through the gains, as (slope_db, intercept_db).

    The slope is in dB per code and the intercept is the line's value at
    code 0.
    """
    codes, gains_db = _points(codes, gains_db)
    centre = codes.mean()
    offset = codes - centre
    slope = np.dot(offset, gains_db - gains_db.mean()) / np.dot(offset, offset)
    intercept = gains_db.mean() - slope * centre
    return float(slope), float(intercept)


def line_value(codes, gains_db, code):
    """Value in dB of the fitted line at `code`."""
    slope, intercept = fit(codes, gains_db)
    return float(slope * code + intercept)


def law_error(codes, gains_db):
    """Largest absolute distance in dB of a gain from the fitted line."""
    codes, gains_db = _points(codes, gains_db)
    slope, intercept = fit(codes, gains_db)
    return float(np.max(np.abs(gains_db - (slope * codes + intercept))))


def gain_range(codes, gains_db):
    """Gain at the highest code less the gain at the lowest code, in dB."""
    codes, gains_db = _points(codes, gains_db)
    return float(gains_db[np.argmax(codes)] - gains_db[np.argmin(codes)])
