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


def test_netlist_without_quad_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt other D2 VSS\nX1 D2 D2 VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(aftertrim.BenchError):
        aftertrim.m2_units(netlist)
