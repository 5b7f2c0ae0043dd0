# ----------------------------------------------------------------------
# test_line.py  dB line fit, law error and range
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from hamvari import line

CODES = np.arange(32)
STEP  = 0.42    # dB per code


def exponential_law(rate, scale=0.5):
    """Gains in dB of a current gain scale * exp(rate * code)."""
    return 20 * np.log10(scale * np.exp(rate * CODES))


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def test_exponential_law_slope():
    rate = STEP * math.log(10) / 20
    slope, intercept = line.fit(CODES, exponential_law(rate))
    assert slope == pytest.approx(STEP, abs=1e-9)
    assert intercept == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_falling_law_keeps_its_sign():
    slope, _ = line.fit(CODES, exponential_law(-0.05))
    assert slope == pytest.approx(-20 * 0.05 / math.log(10), abs=1e-9)


def test_line_value_at_code_16():
    gains = STEP * (CODES - 16)
    assert line.line_value(CODES, gains, 16) == pytest.approx(0.0, abs=1e-12)
    assert line.line_value(CODES, gains, 31) == pytest.approx(15 * STEP)


# ----------------------------------------------------------------------
# Law error
# ----------------------------------------------------------------------

def test_one_bent_code():
    bend = 0.6
    bent_code = 16
    gains = STEP * CODES
    gains[bent_code] += bend

    # The fit takes part of the bend, by the leverage of the bent point.
    offset = CODES - CODES.mean()
    leverage = 1 / CODES.size + offset[bent_code] ** 2 / np.dot(offset, offset)
    assert line.law_error(CODES, gains) == pytest.approx(bend * (1 - leverage),
                                                         rel=1e-9)


def test_straight_law_has_no_error():
    assert line.law_error(CODES, STEP * CODES + 3.0) == pytest.approx(0.0,
                                                                      abs=1e-12)


# ----------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_gain_range_in_either_order(order):
    gains = STEP * (CODES - 16)
    assert line.gain_range(CODES[::order], gains[::order]) == pytest.approx(
        31 * STEP, rel=1e-12)


def test_falling_range_is_negative():
    assert line.gain_range([0, 1, 2], [1.0, 0.5, -1.0]) == pytest.approx(-2.0)


# ----------------------------------------------------------------------
# Rejected input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("codes, gains", [
    ([0, 1],        [0.0, 0.4]),
    ([0, 1, 2],     [0.0, float("nan"), 0.8]),
    ([0, 1, 2, 3],  [0.0, 0.4, 0.8]),
    ([5, 5, 5],     [0.0, 0.4, 0.8]),
])
def test_rejected_input(codes, gains):
    for function in (line.fit, line.law_error, line.gain_range):
        with pytest.raises(ValueError):
            function(codes, gains)
