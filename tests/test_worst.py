# ----------------------------------------------------------------------
# test_worst.py  worst-of picks
# ----------------------------------------------------------------------

import pytest

from hamvari.worst import worst

ASCENDING = [-1.5, 0.25, 0.4, 2.0, 7.5]


@pytest.mark.parametrize("values, sense, expected", [
    (ASCENDING,       "max", (4,  7.5)),
    (ASCENDING,       "min", (0, -1.5)),
    (ASCENDING[::-1], "max", (0,  7.5)),
    (ASCENDING[::-1], "min", (4, -1.5)),
    ([0.3, -2.0, 9.0, 1.0], "max", (2,  9.0)),
    ([0.3, -2.0, 9.0, 1.0], "min", (1, -2.0)),
])
def test_worst_pick(values, sense, expected):
    assert worst(values, sense) == expected


def test_first_of_a_tie():
    assert worst([1.0, 3.0, 3.0], "max") == (1, 3.0)


@pytest.mark.parametrize("values, sense", [
    ([],                      "max"),
    ([1.0, float("nan")],     "min"),
    ([1.0, 2.0],              "largest"),
])
def test_rejected_input(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)
