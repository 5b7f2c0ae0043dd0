# ----------------------------------------------------------------------
# test_tran_post.py  Pin levels driven by the control registers
# ----------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tran_post  # noqa: E402

VDD = 1.2
RAMP = 10e-6


def pins_plot(words, overrides=None):
    """A plot whose pins hold, in each window, the codes of words, a list
    of (start time, {word: code})."""
    time = np.linspace(0, 50e-6, 5001)
    data = {"time": time}
    for word, pins in tran_post.PINS.items():
        for bit, pin in enumerate(pins):
            level = np.zeros_like(time)
            for start, codes in words:
                level[time >= start] = VDD * ((codes[word] >> bit) & 1)
            data[f"v({pin})"] = level
    for pin, value in (overrides or {}).items():
        data[f"v({pin})"] = np.full_like(time, value)
    return SimpleNamespace(data=data)


def loads(gain_codes=(0, 16, 31)):
    tsig = RAMP + tran_post.STARTUP_WINDOW
    reset = dict(tran_post.RESET_CODES)
    return [(0, reset)] + [(tsig + n * tran_post.CODE_WINDOW, dict(reset, gain=code))
                           for n, code in enumerate(gain_codes)]


def test_codes_read_bit_by_bit():
    plot = pins_plot([(0, {"gain": 21, "slope": 5, "centre": 10})])
    codes, unknown = tran_post.pin_codes(plot, 1e-6, VDD)
    assert codes == {"gain": 21, "slope": 5, "centre": 10}
    assert unknown == []


def test_half_supply_pin_is_unknown():
    plot = pins_plot([(0, {"gain": 16, "slope": 8, "centre": 8})], {"ts2": 0.5 * VDD})
    _, unknown = tran_post.pin_codes(plot, 1e-6, VDD)
    assert unknown == ["ts2"]


def test_pins_that_follow_the_loads_pass(capsys):
    tran_post.check_pins(pins_plot(loads()), RAMP, VDD)
    assert "unknown_pins = 0" in capsys.readouterr().out


@pytest.mark.parametrize("gain_codes", [(0, 16, 30), (31, 16, 0), (16, 16, 31)])
def test_wrong_code_fails(gain_codes):
    with pytest.raises(ValueError):
        tran_post.check_pins(pins_plot(loads(gain_codes)), RAMP, VDD)


def test_unknown_pin_fails():
    with pytest.raises(ValueError):
        tran_post.check_pins(pins_plot(loads(), {"d3": 0.4 * VDD}), RAMP, VDD)


def test_time_beyond_the_run_fails():
    plot = pins_plot(loads())
    with pytest.raises(ValueError):
        tran_post.pin_codes(plot, 60e-6, VDD)
