# ----------------------------------------------------------------------
# test_thd.py  THD of synthesised tones on a non-uniform time grid
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from hamvari.thd import thd_dbc

F0        = 10e6
PERIOD    = 1 / F0
SEED      = 7
PER_CYCLE = 400     # mean time points per period


def uneven_time(periods, start=0.37 * PERIOD):
    """Time points with steps spread over 0.3 to 1.7 of the mean step."""
    rng = np.random.default_rng(SEED)
    mean_step = PERIOD / PER_CYCLE
    count = int(periods * PER_CYCLE * 1.2)
    steps = mean_step * rng.uniform(0.3, 1.7, count)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= start + periods * PERIOD]


def tone(t, harmonics_dbc, amplitude=0.8, offset=0.1):
    """Sine at F0 plus harmonics given as {order: dBc}."""
    y = offset + amplitude * np.sin(2 * np.pi * F0 * t)
    for order, level in harmonics_dbc.items():
        y = y + amplitude * 10 ** (level / 20) * np.sin(
            2 * np.pi * order * F0 * t + 0.3 * order)
    return y


def total_dbc(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# ----------------------------------------------------------------------
# Known totals
# ----------------------------------------------------------------------

def test_hd2_and_hd3():
    t = uneven_time(6.3)
    expected = total_dbc(-40, -46)
    assert expected == pytest.approx(-39.03, abs=0.01)
    assert thd_dbc(t, tone(t, {2: -40, 3: -46}), F0, 5) == pytest.approx(
        expected, abs=0.01)


def test_single_harmonic():
    t = uneven_time(4.5)
    assert thd_dbc(t, tone(t, {3: -60}), F0, 4) == pytest.approx(-60, abs=0.05)


def test_harmonics_beyond_the_count_are_left_out():
    t = uneven_time(4.5)
    y = tone(t, {2: -50, 5: -30})
    assert thd_dbc(t, y, F0, 4, harmonics=4) == pytest.approx(-50, abs=0.05)
    assert thd_dbc(t, y, F0, 4) == pytest.approx(total_dbc(-50, -30), abs=0.05)


def test_only_the_end_of_the_record_counts():
    t = uneven_time(8.2)
    settled = tone(t, {2: -40, 3: -46})
    startup = tone(t, {2: -10})
    y = np.where(t < t[-1] - 5.2 * PERIOD, startup, settled)
    assert thd_dbc(t, y, F0, 5) == pytest.approx(total_dbc(-40, -46),
                                                 abs=0.01)


# ----------------------------------------------------------------------
# Rejected input
# ----------------------------------------------------------------------

def test_short_record_raises():
    t = uneven_time(3.9)
    with pytest.raises(ValueError):
        thd_dbc(t, tone(t, {2: -40}), F0, 4)


@pytest.mark.parametrize("periods", [0, 2.5])
def test_bad_period_count_raises(periods):
    t = uneven_time(4.5)
    with pytest.raises(ValueError):
        thd_dbc(t, tone(t, {2: -40}), F0, periods)
