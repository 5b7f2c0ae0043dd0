# ----------------------------------------------------------------------
# test_response.py  -3 dB bandwidth and peaking
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from hamvari import response

REF = 1e6


def grid(points_per_decade, start=1e5, stop=1e11):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop),
                       int(round(decades * points_per_decade)) + 1)


def one_pole(freq, pole):
    return 1 / (1 + 1j * freq / pole)


def two_pole(freq, first, second):
    return one_pole(freq, first) * one_pole(freq, second)


def second_order(freq, natural, quality):
    ratio = freq / natural
    return 1 / (1 - ratio ** 2 + 1j * ratio / quality)


def quadratic_root(a, b, c):
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


# ----------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------

def test_one_pole_bandwidth():
    pole = 400e6
    freq = grid(20)
    found = response.bandwidth(freq, one_pole(freq, pole))
    assert found == pytest.approx(pole, rel=5e-3)


def test_magnitude_gives_the_same_answer():
    freq = grid(20)
    h = 3.0 * one_pole(freq, 400e6)
    assert response.bandwidth(freq, np.abs(h)) == response.bandwidth(freq, h)


def test_two_pole_bandwidth():
    first, second = 300e6, 900e6
    freq = grid(50)
    found = response.bandwidth(freq, two_pole(freq, first, second))

    # |h|^2 falls to half its value at REF where, with u = f^2,
    # (1 + u/a)(1 + u/b) = 2 (1 + REF^2/a)(1 + REF^2/b)
    a, b = first ** 2, second ** 2
    level = 2 * (1 + REF ** 2 / a) * (1 + REF ** 2 / b)
    exact = math.sqrt(quadratic_root(1 / (a * b), 1 / a + 1 / b, 1 - level))
    assert exact == pytest.approx(273.2e6, rel=1e-3)
    assert found == pytest.approx(exact, rel=2e-3)


def test_bandwidth_past_a_peak():
    natural, quality = 1e9, 2.0
    freq = grid(200)
    found = response.bandwidth(freq, second_order(freq, natural, quality))

    # with u = (f/f0)^2, (1 - u)^2 + u/Q^2 = 2 / |h(REF)|^2
    level = 2 / abs(second_order(REF, natural, quality)) ** 2
    exact = natural * math.sqrt(quadratic_root(1, 1 / quality ** 2 - 2,
                                               1 - level))
    assert found == pytest.approx(exact, rel=2e-3)


def test_reference_between_points():
    pole = 400e6
    freq = grid(20)
    found = response.bandwidth(freq, one_pole(freq, pole), ref_freq=1.3e6)
    assert found == pytest.approx(pole, rel=5e-3)


def test_no_crossing_raises():
    freq = grid(20, stop=100e6)
    with pytest.raises(ValueError):
        response.bandwidth(freq, one_pole(freq, 400e6))


def test_reference_outside_data_raises():
    freq = grid(20, start=10e6)
    with pytest.raises(ValueError):
        response.bandwidth(freq, one_pole(freq, 400e6))


# ----------------------------------------------------------------------
# Lowest bandwidth over codes
# ----------------------------------------------------------------------

def pole_curves(poles):
    freq = grid(40)
    return {code: (freq, one_pole(freq, pole)) for code, pole in poles.items()}


def test_lowest_bandwidth_first():
    code, found = response.lowest_bandwidth(pole_curves({0: 360e6, 16: 410e6, 31: 440e6}))
    assert code == 0
    assert found == pytest.approx(360e6, rel=5e-3)


def test_lowest_bandwidth_last():
    code, found = response.lowest_bandwidth(pole_curves({0: 440e6, 16: 410e6, 31: 360e6}))
    assert code == 31
    assert found == pytest.approx(360e6, rel=5e-3)


def test_lowest_bandwidth_in_the_middle_of_two_poles():
    freq = grid(50)
    curves = {0: (freq, two_pole(freq, 500e6, 800e6)), 8: (freq, one_pole(freq, 380e6)),
              31: (freq, one_pole(freq, 450e6))}
    code, found = response.lowest_bandwidth(curves)
    assert code == 8
    assert found == pytest.approx(380e6, rel=5e-3)


def test_lowest_bandwidth_fails_when_one_response_never_falls():
    freq = grid(20, stop=100e6)
    curves = {0: (freq, one_pole(freq, 50e6)), 31: (freq, one_pole(freq, 400e6))}
    with pytest.raises(ValueError):
        response.lowest_bandwidth(curves)


def test_lowest_bandwidth_of_nothing_fails():
    with pytest.raises(ValueError):
        response.lowest_bandwidth({})


# ----------------------------------------------------------------------
# Peaking
# ----------------------------------------------------------------------

@pytest.mark.parametrize("quality", [1.0, 2.0, 5.0])
def test_second_order_peaking(quality):
    natural = 1e9
    freq = grid(2000)
    found = response.peaking(freq, second_order(freq, natural, quality))

    peak = quality / math.sqrt(1 - 1 / (4 * quality ** 2))
    exact = 20 * math.log10(peak / abs(second_order(REF, natural, quality)))
    assert found == pytest.approx(exact, abs=1e-3)


def test_q_of_two_peaks_by_6_3_db():
    freq = grid(2000)
    found = response.peaking(freq, second_order(freq, 1e9, 2.0))
    assert found == pytest.approx(6.30, abs=0.01)


@pytest.mark.parametrize("quality", [0.5, 1 / math.sqrt(2)])
def test_no_peaking_is_zero(quality):
    freq = grid(200)
    assert response.peaking(freq, second_order(freq, 1e9, quality)) == \
        pytest.approx(0.0, abs=1e-9)


def test_one_pole_has_no_peaking():
    freq = grid(20)
    assert response.peaking(freq, one_pole(freq, 400e6)) == 0.0
