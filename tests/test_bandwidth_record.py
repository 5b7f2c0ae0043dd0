# ----------------------------------------------------------------------
# test_bandwidth_record.py  figures of make bandwidth
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bandwidth  # noqa: E402

ROW = ("ac ss_1v08_m40c iin=3.6e-05 temp=105.0: trim_ts=5, bandwidth_code00_mhz=431.78, "
       "bandwidth_code31_mhz=439.16, bandwidth_min_mhz=431.78, peaking_db=0.569")


def test_printed_run_is_read():
    found = bandwidth.POINT.match(ROW)
    assert found.group(1) == "ss_1v08_m40c"
    values = bandwidth.figures(found.group(4))
    assert values["bandwidth_code00_mhz"] == 431.78
    assert values["bandwidth_min_mhz"] == 431.78
    assert values["trim_ts"] == 5


def test_garbled_figure_fails():
    with pytest.raises(SystemExit):
        bandwidth.figures("bandwidth_code00_mhz=431.78, peaking_db=nothing")
