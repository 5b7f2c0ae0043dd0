# ----------------------------------------------------------------------
# thd.py  harmonic distortion of a coherent transient capture
# ----------------------------------------------------------------------

import numpy as np

# Resampled points per period of the highest harmonic. The DFT bins sit
# exactly on the harmonics, so this only has to keep them well below
# Nyquist.
POINTS_PER_HARMONIC = 8


def thd_dbc(t, y, f0, periods, harmonics=9):
    """Total harmonic distortion in dBc over harmonics 2 to `harmonics`.

    The last `periods` whole periods of 1/f0 are taken from the record,
    interpolated linearly onto a uniform grid and transformed. The
    record must be coherent and dense, because the tran steps of ngspice
    are not uniform and linear interpolation is exact only for a fine
    time step.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError("t and y must be one-dimensional and of one length")
    if not (np.isfinite(t).all() and np.isfinite(y).all()):
        raise ValueError("t and y must be finite (NaN or inf found)")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if f0 <= 0:
        raise ValueError(f"f0 must be positive, got {f0}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, "
                         f"got {periods}")
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics must be a whole number of at least 2, "
                         f"got {harmonics}")
    periods, harmonics = int(periods), int(harmonics)

    # capture window
    period = 1.0 / f0
    stop = t[-1]
    start = stop - periods * period
    if start < t[0] - 1e-9 * period:
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s is shorter than "
                         f"{periods} periods of {period:.4g} s")
    inside = np.count_nonzero(t >= start)

    # uniform resampling
    count = max(inside, POINTS_PER_HARMONIC * harmonics * periods)
    grid = start + np.arange(count) * (periods * period / count)
    samples = np.interp(grid, t, y)

    # harmonic powers
    spectrum = np.fft.rfft(samples)
    power = np.abs(spectrum[periods * np.arange(1, harmonics + 1)]) ** 2
    if power[0] == 0:
        raise ValueError("no fundamental at f0 in the record")
    if power[1:].sum() == 0:
        return float("-inf")
    return float(10.0 * np.log10(power[1:].sum() / power[0]))
