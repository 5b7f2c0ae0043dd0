# ----------------------------------------------------------------------
# test_raw.py  ngspice raw reader on known-answer files
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hamvari import raw
from hamvari.raw import RawError

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------
# Known-answer files, written by ngspice from tests/cases/rc_divider.sp
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    # A missing simulator fails here rather than skipping the cases.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("rc_divider")
    shutil.copy(CASES / "rc_divider.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_divider.sp"], cwd=folder, check=True,
                   capture_output=True)
    ascii_text = (folder / "rc_divider_ascii.raw").read_bytes()
    (folder / "garbled.raw").write_bytes(ascii_text[:-100])
    return folder

# ----------------------------------------------------------------------
# Deck values (tests/cases/rc_divider.sp)
# ----------------------------------------------------------------------

R1      = 1e3
R2      = 3e3
C1      = 1e-12
DIVIDER = R2 / (R1 + R2)
POLE    = 1.0 / (2 * np.pi * C1 * R1 * R2 / (R1 + R2))


def expected_out(freq):
    return DIVIDER / (1 + 1j * freq / POLE)


def check_ac(plot):
    assert plot.plotname == "AC Analysis"
    assert plot.complex
    assert plot.variables == [("frequency", "frequency"), ("v(in)", "voltage"),
                              ("v(out)", "voltage"), ("i(v1)", "current")]
    freq = plot.data["frequency"]
    assert freq.dtype == float
    np.testing.assert_allclose(freq, [1e6, 1e7, 1e8, 1e9], rtol=1e-12)
    np.testing.assert_allclose(plot.data["V(OUT)"], expected_out(freq),
                               rtol=1e-12)
    np.testing.assert_allclose(plot.data["v(in)"], 1.0, rtol=1e-15)
    np.testing.assert_allclose(plot.data["i(v1)"],
                               -(1 - expected_out(freq)) / R1, rtol=1e-12)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_ascii_holds_op_and_ac_plots(written):
    plots = raw.read(written / "rc_divider_ascii.raw")
    assert [plot.plotname for plot in plots] == ["Operating Point",
                                                 "AC Analysis"]
    op = plots[0]
    assert op.title.startswith("* rc divider")
    assert op.flags == ["real"]
    assert op.points == 1
    assert op.data["v(out)"][0] == pytest.approx(DIVIDER, rel=1e-15)
    assert op.data["I(V1)"][0] == pytest.approx(-1 / (R1 + R2), rel=1e-15)
    check_ac(plots[1])


def test_binary_ac_plot(written):
    plots = raw.read(written / "rc_divider_binary.raw")
    assert len(plots) == 1
    check_ac(plots[0])


def test_ascii_and_binary_agree(written):
    ascii_ac = raw.read(written / "rc_divider_ascii.raw")[1]
    binary_ac = raw.read(written / "rc_divider_binary.raw")[0]
    for name, _ in ascii_ac.variables:
        np.testing.assert_allclose(ascii_ac.data[name], binary_ac.data[name],
                                   rtol=1e-14)


def test_unknown_vector_is_a_key_error(written):
    plot = raw.read(written / "rc_divider_binary.raw")[0]
    with pytest.raises(KeyError):
        plot.data["v(nowhere)"]


def test_real_binary_with_two_plots(tmp_path):
    header = ("Title: synthetic\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 2\nNo. Points: 3\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    table = np.array([[0.0, 0.5], [1e-9, 0.25], [3e-9, -0.125]])
    path = tmp_path / "two.raw"
    path.write_bytes(2 * (header.encode() + table.astype("<f8").tobytes()))
    plots = raw.read(path)
    assert len(plots) == 2
    for plot in plots:
        np.testing.assert_array_equal(plot.data["TIME"], table[:, 0])
        np.testing.assert_array_equal(plot.data["v(out)"], table[:, 1])


# ----------------------------------------------------------------------
# Damaged files
# ----------------------------------------------------------------------

def test_garbled_file_raises(written):
    with pytest.raises(RawError):
        raw.read(written / "garbled.raw")


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError):
        raw.read(tmp_path / "absent.raw")


def test_raw_error_is_a_value_error():
    assert issubclass(RawError, ValueError)


# Each damage replaces one piece of the ASCII file; None empties it.
DAMAGES = {
    "missing point": ("No. Points: 4", "No. Points: 5"),
    "extra point":   ("No. Points: 4", "No. Points: 3"),
    "short count":   ("No. Variables: 4", "No. Variables: 3"),
    "header line":   ("Flags: complex", "Flags: complex\nSweep: none"),
    "not a number":  ("7.499833454124152e-01", "7.4998x3e-01"),
    "lost imag":     ("7.499833454124152e-01,", "0.75 "),
    "bad label":     (" 2\t9.9", " 7\t9.9"),
    "empty":         None,
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_ascii_raises(written, tmp_path, damage):
    original = (written / "rc_divider_ascii.raw").read_text()
    text = "" if DAMAGES[damage] is None else original.replace(*DAMAGES[damage])
    assert text != original
    path = tmp_path / "damaged.raw"
    path.write_text(text)
    with pytest.raises(RawError):
        raw.read(path)


@pytest.mark.parametrize("cut", [1, 16, 200])
def test_truncated_binary_raises(written, tmp_path, cut):
    content = (written / "rc_divider_binary.raw").read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(content[:-cut])
    with pytest.raises(RawError):
        raw.read(path)


def test_trailing_garbage_after_binary_raises(written, tmp_path):
    content = (written / "rc_divider_binary.raw").read_bytes()
    path = tmp_path / "trailing.raw"
    path.write_bytes(content + b"\x00\x01garbage\n")
    with pytest.raises(RawError):
        raw.read(path)


# ----------------------------------------------------------------------
# Fresh ngspice output
# ----------------------------------------------------------------------

def test_fresh_transient_in_both_forms(tmp_path):
    # A missing simulator fails here rather than skipping the case.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "tran.sp"
    deck.write_text("* rc low-pass transient\n"
                    "v1 in 0 dc 0 sin(0 1 10meg)\n"
                    "r1 in out 1k\nc1 out 0 10p\n"
                    ".control\ntran 1n 300n\n"
                    "set filetype=ascii\nwrite tran_ascii.raw\n"
                    "set filetype=binary\nwrite tran_binary.raw\n"
                    ".endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True)
    ascii_plot, = raw.read(tmp_path / "tran_ascii.raw")
    binary_plot, = raw.read(tmp_path / "tran_binary.raw")
    assert ascii_plot.points == binary_plot.points > 100
    for name, _ in binary_plot.variables:
        np.testing.assert_allclose(ascii_plot.data[name],
                                   binary_plot.data[name],
                                   rtol=1e-14, atol=1e-18)
    np.testing.assert_allclose(binary_plot.data["v(in)"],
                               np.sin(2 * np.pi * 1e7 * binary_plot.data["time"]),
                               atol=1e-9)
