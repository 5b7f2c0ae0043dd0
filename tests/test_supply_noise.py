# ----------------------------------------------------------------------
# test_supply_noise.py  Supply-step settling and noise-spectrum reading
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import aftertrim  # noqa: E402

TONE = 20e6
PERIOD = 1 / TONE


def sine(amplitude, stop=2e-6, offset=3e-6):
    time = np.arange(0, stop, PERIOD / 100)
    return time, offset + amplitude(time) * np.sin(2 * math.pi * TONE * time + 0.4)


# tone amplitudes

def test_amplitude_of_a_known_tone():
    time, current = sine(lambda t: np.full_like(t, 2.5e-6))
    mids, amplitudes = aftertrim.tone_amplitudes(time, current, TONE, 0, 1e-6)
    assert len(mids) == 20
    assert np.allclose(amplitudes, 2.5e-6, rtol=1e-6)


def test_amplitude_follows_a_doubling():
    time, current = sine(lambda t: np.where(t < 1e-6, 1e-6, 2e-6))
    mids, amplitudes = aftertrim.tone_amplitudes(time, current, TONE, 0, 2e-6)
    assert amplitudes[mids < 1e-6] == pytest.approx(1e-6, rel=1e-6)
    assert amplitudes[mids > 1e-6] == pytest.approx(2e-6, rel=1e-6)


def test_sparse_period_fails():
    time = np.linspace(0, 1e-6, 50)
    with pytest.raises(aftertrim.BenchError):
        aftertrim.tone_amplitudes(time, np.sin(2 * math.pi * TONE * time), TONE, 0, 1e-6)


# settling

def steps(values):
    mids = (np.arange(len(values)) + 0.5) * PERIOD
    return mids, np.array(values, dtype=float)


def test_settling_ends_after_the_last_period_outside():
    before, after, overshoot = [1.0] * 20, [1.1] * 40, [1.2] * 5
    mids, amplitudes = steps(before + overshoot + after)
    step = 20 * PERIOD
    settle, final, peak = aftertrim.settling_after(mids, amplitudes, step, 40 * PERIOD, 0.05)
    assert settle == pytest.approx(5 * PERIOD)
    assert final == pytest.approx(1.1)
    assert peak == pytest.approx(20 * math.log10(1.2 / 1.1))


def test_settling_of_a_clean_step_is_zero():
    mids, amplitudes = steps([1.0] * 20 + [1.1] * 40)
    settle, final, peak = aftertrim.settling_after(mids, amplitudes, 20 * PERIOD, 40 * PERIOD, 0.05)
    assert settle == 0.0
    assert peak == pytest.approx(0.0, abs=1e-12)


def test_settling_sees_a_dip_as_well_as_a_rise():
    mids, amplitudes = steps([1.0] * 20 + [1.1] * 3 + [0.9] * 4 + [1.0] * 40)
    settle, _, peak = aftertrim.settling_after(mids, amplitudes, 20 * PERIOD, 40 * PERIOD, 0.05)
    assert settle == pytest.approx(7 * PERIOD)
    assert peak == pytest.approx(-20 * math.log10(0.9))


# noise spectrum file

def test_spectrum_reads(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text("".join(f" {f:.6e}  {5e-12:.6e}\n" for f in np.logspace(3, 9, 61)))
    spectrum = aftertrim.read_spectrum(path)
    assert len(spectrum) == 61
    assert spectrum[0] == pytest.approx((1e3, 5e-12))


@pytest.mark.parametrize("text", [
    " 1.0e3  5e-12\n 1.0e4  garbled\n",
    " 1.0e3  5e-12  7\n",
    " 1.0e3  nan\n",
    " 1.0e3  -5e-12\n",
    "",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(text)
    with pytest.raises(aftertrim.BenchError):
        aftertrim.read_spectrum(path, least=1)


def test_short_spectrum_fails(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(" 1.0e3  5e-12\n 1.0e4  5e-12\n")
    with pytest.raises(aftertrim.BenchError):
        aftertrim.read_spectrum(path)
