# ----------------------------------------------------------------------
# test_logic.py  figure lines of the Icarus benches in benches/logic.py
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
_spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

NAMES = ["failures", "checks"]

GOOD = """\
FAIL at 1005 ns after rising edge: d ts tc got 10001 1000 1000, want 10000 1000 1000
failures = 1
checks = 8849
hamvari_ctrl_tb.sv:308: $finish called at 44009000 (1ps)
"""


def test_good_output_parses():
    assert logic.parse_figures(GOOD, NAMES) == {"failures": 1, "checks": 8849}


def test_reset_figures_parse():
    text = "unknown_bits = 0\nwrong_bits = 0\nchecked_bits = 741\n"
    names = ["unknown_bits", "wrong_bits", "checked_bits"]
    assert logic.parse_figures(text, names) == \
        {"unknown_bits": 0, "wrong_bits": 0, "checked_bits": 741}


def test_spaces_around_a_line_are_allowed():
    text = "  failures = 0  \nchecks=12\n"
    assert logic.parse_figures(text, NAMES) == {"failures": 0, "checks": 12}


@pytest.mark.parametrize("text", [
    "failures = 0\n",                       # checks missing
    "",                                     # no output at all
    "failures = 0\nchecks = \n",            # no value
    "failures = 0\nchecks = 12x\n",         # garbled value
    "failures = 0\nchecks = -3\n",          # negative count
    "failures = 0\nchecks = 1.5e3\n",       # not a whole number
    "failures = 0\nchecks: 1200\n",         # wrong separator
    "failures = 0\nchecks = 12 = 3\n",      # trailing text
    "failures = 0\nchecks = 1200\nfailures = 1\n",   # printed twice
])
def test_bad_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_figures(text, NAMES)


def test_longer_name_is_not_taken_for_a_figure():
    text = "failures_shown = 3\nfailures = 0\nchecks = 1200\n"
    assert logic.parse_figures(text, NAMES) == {"failures": 0, "checks": 1200}


def test_unknown_mode_is_refused():
    assert logic.main(["logic.py", "timing"]) == 2
