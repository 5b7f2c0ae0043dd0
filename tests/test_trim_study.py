# ----------------------------------------------------------------------
# test_trim_study.py  values.csv, trim codes and worst picks of make trim
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import trim_study as study  # noqa: E402
from trim_study import StudyError  # noqa: E402

VALUES = """row,where,value,unit,netlist
code16_gain,ss_1v08_m40c temp=-40.0 vdd=1.08,0.05,dB,schematic
code16_gain_mismatch,ss_1v08_m40c temp=-40.0 vdd=1.08 sample 1,0.12,dB,schematic
code16_gain_mismatch,ss_1v08_m40c temp=-40.0 vdd=1.08 sample 2,-0.31,dB,schematic
code16_gain_corners,ss_1v08_m40c temp=-40.0 vdd=1.08 sample 1,0.12,dB,schematic
code16_gain_corners,ss_1v08_m40c temp=-40.0 vdd=1.08 sample 2,-0.31,dB,schematic
code16_wide,ss_1v08_m40c temp=-40.0 vdd=1.08,0.05,dB,schematic
"""

ROWS = {
    "code16_gain":          {"figure": "code16.gain_db", "min": -0.3, "max": 0.3},
    "code16_gain_mismatch": {"figure": "code16.gain_db", "min": -0.3, "max": 0.3, "samples": 5},
    "code16_gain_corners":  {"figure": "code16.gain_db", "min": -0.3, "max": 0.3, "samples": 5},
    "code16_wide":          {"figure": "code16.gain_db", "min": -1.0, "max": 0.5, "stretch": True},
}

POINT = (("temp", -40.0), ("vdd", 1.08))

LOG = """trim_ts = {ts}
trim_tc = {tc}
trim_ts_clamped = 0
trim_tc_clamped = {clamped}
gain_db = 0.1200
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# values.csv and table.md
# ----------------------------------------------------------------------

def test_read_known_values(tmp_path):
    values = study.read_values(write(tmp_path, "values.csv", VALUES))
    assert len(values) == 6
    first, second = values[0], values[2]
    assert (first.corner, first.point, first.sample, first.value) == \
        ("ss_1v08_m40c", POINT, None, 0.05)
    assert (second.row, second.sample, second.value) == ("code16_gain_mismatch", 2, -0.31)


@pytest.mark.parametrize("text", [
    "",
    "row,value\ncode16_gain,0.1\n",
    "row,where,value,unit,netlist\ncode16_gain,tt_1v20_27c,nan,dB,schematic\n",
    "row,where,value,unit,netlist\ncode16_gain,tt_1v20_27c,failed,dB,schematic\n",
    "row,where,value,unit,netlist\ncode16_gain\n",
    "row,where,value,unit,netlist\ncode16_gain,tt_1v20_27c temp=hot,0.1,dB,schematic\n",
    "row,where,value,unit,netlist\ncode16_gain,temp=27.0,0.1,dB,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(StudyError):
        study.read_values(write(tmp_path, "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(StudyError):
        study.read_values(tmp_path / "values.csv")


def test_rows_on_one_figure_must_agree(tmp_path):
    values = study.read_values(write(tmp_path, "values.csv", VALUES))
    table = study.figure_table(values, ROWS, "code16.gain_db")
    assert table[("ss_1v08_m40c", POINT, 2)][0] == -0.31
    changed = VALUES.replace("sample 2,-0.31,dB,schematic\n", "sample 2,-0.29,dB,schematic\n", 1)
    with pytest.raises(StudyError):
        study.figure_table(study.read_values(write(tmp_path, "changed.csv", changed)),
                           ROWS, "code16.gain_db")


def test_missing_sample_fails(tmp_path):
    values = study.read_values(write(tmp_path, "values.csv", VALUES))
    study.require(values, ROWS, "code16.gain_db", "ss_1v08_m40c", [POINT], 2)
    study.require(values, ROWS, "code16.gain_db", "ss_1v08_m40c", [(("temp", -40.0),)], 2)
    for figure, corner, points, samples in [
            ("code16.gain_db",   "ss_1v08_m40c", [POINT], 3),
            ("code16.gain_db",   "ff_1v32_105c", [POINT], 2),
            ("gainlaw.range_db", "ss_1v08_m40c", [POINT], 2),
            ("code16.gain_db",   "ss_1v08_m40c", [POINT, (("temp", 105.0), ("vdd", 1.08))], 2)]:
        with pytest.raises(StudyError):
            study.require(values, ROWS, figure, corner, points, samples)


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| code-16 gain after trim | at least -0.3, at most 0.3 | 0.31 | dB | ss_1v08_m40c | 0.1 | 0.31 | missed |
| gain range after trim | at least 12 | 12.4 | dB | ss_1v08_m40c | 12.4 | 12.9 | met on the schematic |
| a wish | at least 15 | 12.4 | dB | ss_1v08_m40c | 12.4 | 12.9 | missed (stretch) |
"""


def test_table_of_measured_rows(tmp_path):
    study.check_table(write(tmp_path, "table.md", TABLE))
    study.check_table(write(tmp_path, "empty.md", "\n".join(TABLE.splitlines()[:2])))


@pytest.mark.parametrize("text", [
    TABLE + "| gain-law error | at most 0.5 |  |  |  |  |  | not measured |\n",
    TABLE + "| gain-law error | at most 0.5 |  |  |  |  |  |  |\n",
    TABLE.split("\n", 1)[1],
    "",
])
def test_table_with_a_failed_run_fails(tmp_path, text):
    with pytest.raises(StudyError):
        study.check_table(write(tmp_path, "table.md", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(StudyError):
        study.check_table(tmp_path / "table.md")


# ----------------------------------------------------------------------
# Limits and worst picks
# ----------------------------------------------------------------------

def test_limits_follow_includes(tmp_path):
    write(tmp_path, "signoff/top.toml", 'include = "signoff/lock.toml"\n'
          '[[spec]]\nname = "own"\nfigure = "b.x"\nmin = 11\n')
    write(tmp_path, "signoff/lock.toml", '[[spec]]\nname = "locked"\nfigure = "b.x"\nmin = 12\n'
          '[[spec]]\nname = "wish"\nfigure = "b.x"\nmin = 15\nstretch = true\n')
    rows = study.load_rows("signoff/top.toml", root=tmp_path)
    assert sorted(rows) == ["locked", "own", "wish"]
    assert study.limits(rows, "b.x") == (12, None)
    with pytest.raises(StudyError):
        study.limits(rows, "b.y")


@pytest.mark.parametrize("values, low, high, expected", [
    ([12.9, 12.1, 12.5], 12,   None, 1),
    ([12.5, 12.1, 12.9], 12,   None, 1),
    ([0.2, 0.45, 0.1],   None, 0.5,  1),
    ([0.1, 0.45, 0.2],   None, 0.5,  1),
    ([0.1, -0.28, 0.25], -0.3, 0.3,  1),
    ([0.25, 0.28, -0.1], -0.3, 0.3,  1),
    ([0.2, -0.35, 0.31], -0.3, 0.3,  1),
])
def test_worst_in_both_orders(values, low, high, expected):
    assert study.worst_of(values, low, high) == expected


def test_margin_sign():
    assert study.margin(11.9, 12, None) == pytest.approx(-0.1)
    assert study.margin(0.45, None, 0.5) == pytest.approx(0.05)
    assert study.margin(-0.32, -0.3, 0.3) == pytest.approx(-0.02)


# ----------------------------------------------------------------------
# Trim codes and instances
# ----------------------------------------------------------------------

def test_read_codes(tmp_path):
    write(tmp_path, "command.log", LOG.format(ts=6, tc=15, clamped=1))
    codes = study.read_codes(tmp_path)
    assert codes == {"trim_ts": 6, "trim_tc": 15, "trim_ts_clamped": 0, "trim_tc_clamped": 1}
    assert study.clamp_text(codes) == "TC"


@pytest.mark.parametrize("text", [
    "",
    "trim_ts = 6\ntrim_tc = 8\ntrim_ts_clamped = 0\n",
    "trim_ts = 6\ntrim_tc = 16\ntrim_ts_clamped = 0\ntrim_tc_clamped = 0\n",
    "trim_ts = six\ntrim_tc = 8\ntrim_ts_clamped = 0\ntrim_tc_clamped = 0\n",
])
def test_garbled_codes_fail(tmp_path, text):
    write(tmp_path, "command.log", text)
    with pytest.raises(StudyError):
        study.read_codes(tmp_path)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(StudyError):
        study.read_codes(tmp_path)


def test_instances_from_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "FIGURES", ["code16.gain_db"])
    values = study.read_values(write(tmp_path, "spec/values.csv", VALUES))
    folder = "spec/code16/ss_1v08_m40c_temp_-40.0_vdd_1.08_sample_{}/command.log"
    write(tmp_path, folder.format(1), LOG.format(ts=7, tc=8, clamped=0))
    write(tmp_path, folder.format(2), LOG.format(ts=6, tc=15, clamped=1))
    results = study.collect("ss_1v08_m40c", values, ROWS, tmp_path, 2)
    assert [(r[2], r[3], r[4]["trim_tc"]) for r in results] == [(1, 0.12, 8), (2, -0.31, 15)]

    misses = study.misses("ss_1v08_m40c", results, ROWS)
    assert len(misses) == 1
    assert misses[0].split() == ["ss_1v08_m40c", "temp=-40", "vdd=1.08", "2", "code16.gain_db",
                                 "-0.310", "-0.3", "to", "0.3", "6", "15", "TC"]

    summary = study.summary("ss_1v08_m40c", results, ROWS, 2)[0].split()
    assert summary[8:] == ["-0.310", "temp=-40", "vdd=1.08", "sample", "2",
                           "1", "of", "2", "1", "of", "2"]

    lines, notes = study.histogram("ss_1v08_m40c", results)
    assert lines[1].split()[2:] == ["0"] * 8 + ["1"] + ["0"] * 6 + ["1", "1"]
    assert notes == []


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "FIGURES", ["code16.gain_db"])
    values = study.read_values(write(tmp_path, "spec/values.csv", VALUES))
    with pytest.raises(StudyError):
        study.collect("ss_1v08_m40c", values, ROWS, tmp_path, 2)
