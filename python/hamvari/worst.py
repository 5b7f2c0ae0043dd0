# ----------------------------------------------------------------------
# worst.py  worst case over corners or codes
# ----------------------------------------------------------------------

import numpy as np


def worst(values, sense):
    """Index and value of the worst entry.

    With sense "max" the largest value is worst, with "min" the
    smallest. On a tie the first such entry is returned.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("worst needs a non-empty list of values")
    if np.isnan(values).any():
        raise ValueError("values contain NaN")
    index = int(np.argmax(values) if sense == "max" else np.argmin(values))
    return index, float(values[index])
