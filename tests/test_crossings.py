# ----------------------------------------------------------------------
# test_crossings.py  headroom margins and row verdicts of make crossings
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402
from trim_study import StudyError, Value  # noqa: E402

CORNER = "ff_wcs_1v08_105c"
CASES  = {"c0": (12.5, 800.0, 150.0), "c0tc": (-3.25, 850.0, 110.0),
          "c31": (600.0, 400.0, 140.0), "c31tc": (650.0, 350.0, 100.5)}


def headroom_log(cases=CASES, skip=None):
    lines = ["Doing analysis at TEMP = 105.000000 and TNOM = 27.000000"]
    for case, margins in cases.items():
        for device, value in zip(crossings.DEVICES, margins):
            if (device, case) != skip:
                lines.append(f"{device}_margin_{case}_mv = {value}")
        lines.append(f"vin_{case} = 0.77")
    return "\n".join(lines) + "\n"


def write_run(folder, name, text):
    path = Path(folder) / "spec" / "headroom" / name / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# ----------------------------------------------------------------------
# Headroom margins
# ----------------------------------------------------------------------

def test_least_margin_of_each_device(tmp_path):
    write_run(tmp_path, CORNER, headroom_log())
    assert crossings.headroom_margins(tmp_path) == {
        "mc1": (-3.25, "c0tc"), "mc2": (350.0, "c31tc"), "dac": (100.5, "c31tc")}


def test_least_margin_in_the_other_order(tmp_path):
    reverse = dict(reversed(list(CASES.items())))
    write_run(tmp_path, CORNER, headroom_log(reverse))
    assert crossings.headroom_margins(tmp_path)["mc1"] == (-3.25, "c0tc")


def test_missing_margin_fails(tmp_path):
    write_run(tmp_path, CORNER, headroom_log(skip=("dac", "c31")))
    with pytest.raises(StudyError):
        crossings.headroom_margins(tmp_path)


def test_garbled_or_absent_log_fails(tmp_path):
    with pytest.raises(StudyError):
        crossings.headroom_margins(tmp_path)
    write_run(tmp_path, CORNER, headroom_log().replace("= 12.5", "= 12.5.3"))
    with pytest.raises(StudyError):
        crossings.headroom_margins(tmp_path)


def test_simulator_error_fails(tmp_path):
    text = headroom_log().replace("vin_c31 = 0.77\n", "Error: no such device or model name\n")
    write_run(tmp_path, CORNER, text)
    with pytest.raises(StudyError):
        crossings.headroom_margins(tmp_path)


def test_two_headroom_runs_fail(tmp_path):
    write_run(tmp_path, CORNER, headroom_log())
    write_run(tmp_path, CORNER + "_again", headroom_log())
    with pytest.raises(StudyError):
        crossings.headroom_margins(tmp_path)


# ----------------------------------------------------------------------
# Row verdicts
# ----------------------------------------------------------------------

ROWS = {
    "bandwidth":         {"figure": "ac.bandwidth_mhz", "min": 400},
    "bandwidth_stretch": {"figure": "ac.bandwidth_mhz", "min": 600, "stretch": True},
    "gain_range_mm":     {"figure": "gainlaw.range_db", "min": 12, "samples": 5},
    "thd":               {"figure": "thd.thd_dbc", "max": -40},
    "function_tt":       {"figure": "tran.range_db", "min": 12, "corners": ["tt_1v20_27c"]},
}


def value(row, number, sample=None, corner=CORNER, point=(("temp", 105.0),)):
    return Value(row, f"{corner}", corner, point, sample, number)


def verdicts(values):
    """Worst value, where and verdict of each row, by row name; every
    limit here is one-sided, so the figure is the sixth word."""
    lines = [line.split() for line in crossings.row_lines(CORNER, values, ROWS)]
    return {words[1]: " ".join(words[5:]) for words in lines}


def test_verdicts():
    values = [value("bandwidth", 450.0), value("bandwidth_stretch", 450.0),
              value("gain_range_mm", 12.4, 1), value("thd", -30.0),
              value("function_tt", 11.6)]
    assert verdicts(values) == {
        "bandwidth":         "450.000 nominal pass",
        "bandwidth_stretch": "450.000 nominal stretch miss",
        "gain_range_mm":     "12.400 sample 1 pass",
        "function_tt":       "11.600 nominal miss (row set for tt_1v20_27c)",
    }


def test_worst_sample_in_both_orders():
    for order in ([12.4, 11.8, 12.9], [12.9, 11.8, 12.4]):
        values = [value("gain_range_mm", number, sample + 1)
                  for sample, number in enumerate(order)]
        assert verdicts(values) == {"gain_range_mm": "11.800 sample 2 miss"}


def test_own_parameter_of_a_row_is_named():
    values = [value("bandwidth", 420.0, point=(("iconst", 9e-6), ("temp", 105.0))),
              value("bandwidth", 410.0, point=(("iconst", 1.1e-5), ("temp", 105.0)))]
    assert verdicts(values) == {"bandwidth": "410.000 iconst=1.1e-05 nominal pass"}


def test_statistic_row_fails():
    rows = {"sigma": {"figure": "code16.gain_db", "max": 0.3, "samples": 3, "statistic": "sigma"}}
    with pytest.raises(StudyError):
        crossings.row_lines(CORNER, [value("sigma", 0.1, 1)], rows)


def test_other_corner_is_left_out():
    assert verdicts([value("bandwidth", 450.0, corner="sf_1v20_27c")]) == {}


def test_unpinned_supply_and_temperature_are_named():
    point = (("temp", -40.0), ("vdd", 1.08))
    lines = crossings.row_lines(CORNER, [value("bandwidth", 405.0, point=point)], ROWS,
                                pinned={"ramp_us"})
    assert lines[0].split()[5:] == ["405.000", "temp=-40", "vdd=1.08", "nominal", "pass"]
