# ----------------------------------------------------------------------
# test_aftertrim.py  M2's fingers for the planted-offset bench
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import aftertrim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_m2_fingers_in_either_diffusion_order():
    assert aftertrim.m2_units(CASES / "quad_extracted.spice") == ["x1", "x2"]


def test_sink_fingers_found_by_terminals():
    expression = aftertrim.sink_current(CASES / "cascode_extracted.spice")
    assert expression == "@n.xtop.xcasc.x7.nsg13_lv_nmos[ids] + @n.xtop.xcasc.x9.nsg13_lv_nmos[ids]"


def test_cascode_fingers_found_by_terminals():
    netlist = CASES / "cascode_extracted.spice"
    assert aftertrim.fingers(netlist, "hamvari_cascode", "out", "vcp") == ["x2", "x3"]
    assert aftertrim.fingers(netlist, "hamvari_cascode", "in", "vcn") == ["x1", "x4"]


def test_missing_sink_fails(tmp_path):
    netlist = tmp_path / "cascode.spice"
    netlist.write_text(".subckt hamvari_cascode IN OUT D1 D2 G VCP VCN VBN VDD VSS\n"
                       "X1 G VSS VSS VSS sg13_lv_nmos w=2u l=2u\n.ends\n")
    with pytest.raises(aftertrim.BenchError):
        aftertrim.sink_current(netlist)


def test_netlist_without_quad_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt other D2 VSS\nX1 D2 D2 VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(aftertrim.BenchError):
        aftertrim.m2_units(netlist)


# ngspice session

FAKE_NGSPICE = """#!/usr/bin/env python3
import sys
status = 0
for line in sys.stdin:
    words = line.strip()
    if words.startswith("echo "):
        print(words[5:].strip('"'), flush=True)
    elif "boom" in words:
        print("Error: boom", flush=True)
    elif words == "die":
        sys.exit(3)
    elif words == "fail on quit":
        status = 2
    elif words == "quit":
        break
sys.exit(status)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    path = tmp_path / "fake_ngspice"
    path.write_text(FAKE_NGSPICE)
    path.chmod(0o755)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return str(path)


def test_session_reads_results_of_each_step(fake_ngspice, tmp_path):
    session = aftertrim.Session("trim", "deck\n", command=fake_ngspice)
    first = session.run("first", 'echo "result gain0 = -7.25"\necho "result gain31 = 6.85"')
    second = session.run("second", 'echo "result gain0 = -7.5"')
    session.close()
    assert first == {"gain0": -7.25, "gain31": 6.85}
    assert second == {"gain0": -7.5}
    assert (tmp_path / "trim.sp").read_text() == "deck\n"
    assert "* second" in (tmp_path / "trim.log").read_text()


def test_session_error_line_fails(fake_ngspice):
    session = aftertrim.Session("trim", "deck\n", command=fake_ngspice)
    with pytest.raises(aftertrim.BenchError, match="boom"):
        session.run("step", "alter boom")
    session.abandon()


def test_session_that_ends_early_fails(fake_ngspice):
    session = aftertrim.Session("trim", "deck\n", command=fake_ngspice)
    with pytest.raises(aftertrim.BenchError, match="ended"):
        session.run("step", "die")
    session.abandon()


def test_session_garbled_result_fails(fake_ngspice):
    session = aftertrim.Session("trim", "deck\n", command=fake_ngspice)
    with pytest.raises(aftertrim.BenchError, match="unreadable"):
        session.run("step", 'echo "result gain0 = nothing"')
    session.abandon()


def test_session_exit_status_is_checked(fake_ngspice):
    session = aftertrim.Session("trim", "deck\n", command=fake_ngspice)
    session.run("step", "fail on quit")
    with pytest.raises(aftertrim.BenchError, match="exited with 2"):
        session.close()
