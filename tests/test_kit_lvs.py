# ----------------------------------------------------------------------
# test_kit_lvs.py  reference netlist and well sizes of the kit's LVS
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import kit_lvs  # noqa: E402

TOP = """.subckt hamvari_wells D1 D2 DNW1 DNW2 VSS
XIW1 D1 DNW1 VSS isolbox w=16.47u l=5.9u
XIW2 D2 DNW2 VSS isolbox w=16.47u l=5.9u
.ends hamvari_wells
"""


def test_well_size_read_from_the_top_level():
    assert kit_lvs.well_size(TOP) == (16.47, 5.9)


def test_unequal_wells_fail():
    with pytest.raises(SystemExit):
        kit_lvs.well_size(TOP.replace("XIW2 D2 DNW2 VSS isolbox w=16.47u", "XIW2 D2 DNW2 VSS isolbox w=9u"))


def test_reference_has_element_lines_bulks_ties_and_wells():
    schematic = (".subckt hamvari_cascode IN OUT D1 D2 G VCP VCN VBN DNW1 DNW2 VDD VSS\n"
                 "XMC1 IN VCN D1 D1 sg13_lv_nmos w=50u l=0.2u ng=8  ; note\n"
                 "XMLS1 G VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1\n"
                 "XRLS1 IN ls1 VSS rppd w=0.5u l=34u b=0\n"
                 "XCLS IN G cap_cmim w=42u l=42u\n"
                 ".ends hamvari_cascode\n")
    rows = kit_lvs.reference(schematic, (16.47, 5.9)).splitlines()
    assert "MMC1 IN VCN D1 w1 sg13_lv_nmos w=50u l=0.2u ng=8" in rows
    assert "MMLS1 G VBN VSS sub sg13_lv_nmos w=2u l=2u ng=1" in rows
    assert "RRLS1 IN ls1 sub rppd w=0.5u l=34u b=0" in rows
    assert "CCLS IN G cap_cmim w=42u l=42u" in rows
    assert "DIW2 w2 i2 sub isolbox l=5.9u w=16.47u" in rows
    assert rows[-1] == ".ends hamvari_cascode"
    assert rows.index("RT1 D1 w1 ptap1 A=0.9432p P=5.96u") < len(rows) - 1


def test_unknown_device_fails():
    with pytest.raises(SystemExit):
        kit_lvs.reference(".subckt c A B\nXQ1 A B npn13G2\n.ends\n", (16.47, 5.9))
