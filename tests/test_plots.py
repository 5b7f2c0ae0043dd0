# ----------------------------------------------------------------------
# test_plots.py  parsers of the datasheet curves script
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CORNERS = ("tt_1v20_27c", "ss_1v08_m40c")

RECORDS = """Records of the behavioural model by `make model` on commit 8f01918.

3 Trim over mismatch draws

10 draws a corner, each the mean of 20 fixed-seed mismatch samples.

The table counts the draws that the trim set to each code.

corner        trim       0     1     2     3     4     5     6     7     8     9    10    11    12    13    14    15
tt_1v20_27c   TS         0     0     1     1     2     2     1     1     1     1     0     0     0     0     0     0
tt_1v20_27c   TC         0     0     0     0     0     0     5     5     0     0     0     0     0     0     0     0
ss_1v08_m40c  TS         1     1     1     1     1     1     1     1     1     1     0     0     0     0     0     0
ss_1v08_m40c  TC         0     0     0     0     0     0     0     0     0     0     0     0     0     0     0    10

The spread of the samples themselves.
"""

LOG = """trim_ts = 6
trim_tc = 7
thd_dbc = -53.27
"""


# ----------------------------------------------------------------------
# Trim code table
# ----------------------------------------------------------------------

def test_trim_table_parses():
    commit, draws, counts = plots.parse_trim_counts(RECORDS, CORNERS)
    assert commit == "8f01918"
    assert draws == 10
    assert counts["tt_1v20_27c", "TC"][6:8] == [5, 5]
    assert counts["ss_1v08_m40c", "TC"][15] == 10


@pytest.mark.parametrize("old, new", [
    ("     1     1     1     1     1     1     1     1     1     1     0     0     0     0     0     0\n",
     "     1     1     1     1     1     1     1     1     1     1     0     0     0     0     0\n"),
    ("ss_1v08_m40c  TC", "ss_1v08_m40c  TX"),
    ("0     0    10\n", "0     0    1O\n"),
    ("0     0    10\n", "0     0     9\n"),
    ("tt_1v20_27c   TC", "tt_1v20_27c   TS"),
    ("on commit 8f01918", "on commit"),
    ("10 draws a corner", "ten draws a corner"),
])
def test_garbled_trim_table_fails(old, new):
    assert old in RECORDS
    with pytest.raises(PlotError):
        plots.parse_trim_counts(RECORDS.replace(old, new, 1), CORNERS)


def test_missing_corner_fails():
    with pytest.raises(PlotError, match="trim table holds"):
        plots.parse_trim_counts(RECORDS, CORNERS + ("ff_1v32_105c",))


# ----------------------------------------------------------------------
# Bench figures and spectrum
# ----------------------------------------------------------------------

def test_figures_parse():
    assert plots.parse_figures(LOG, ["thd_dbc", "trim_ts"], "log") == [-53.27, 6.0]


@pytest.mark.parametrize("text", [
    LOG.replace("thd_dbc = -53.27", "thd_dbc = nan"),
    LOG.replace("thd_dbc = -53.27", "thd_dbc = "),
    LOG.replace("thd_dbc = -53.27\n", ""),
    LOG + "thd_dbc = -50.00\n",
])
def test_missing_or_bad_figure_fails(text):
    with pytest.raises(PlotError):
        plots.parse_figures(text, ["thd_dbc"], "log")


def test_spectrum_parses():
    freq, density = plots.parse_spectrum(" 1.0e+03  3.0e-10 \n 1.0e+04  1.0e-10 \n", "spectrum")
    assert list(freq) == [1e3, 1e4]
    assert list(density) == [3e-10, 1e-10]


@pytest.mark.parametrize("text", [
    " 1.0e+03  3.0e-10 \n 1.0e+04 \n",
    " 1.0e+03  3.0e-10 \n 1.0e+04  0.0 \n",
    " 1.0e+03  3.0e-10 \n 1.0e+02  1.0e-10 \n",
    " 1.0e+03  3.0e-10 \n",
])
def test_garbled_spectrum_fails(text):
    with pytest.raises(PlotError):
        plots.parse_spectrum(text, "spectrum")
