from pathlib import Path

import pytest

from funask import datasheet

CASES = Path(__file__).parent / "cases"
TESTS = CASES.parent


def lines_of(*paths, config=CASES / "datasheet_limits.toml"):
    figures = []
    for run, path in enumerate(paths):
        figures += datasheet.read_values(path, run)
    corners, rows = datasheet.read_limits(config, TESTS)
    return datasheet.characteristics(figures, corners, rows,
                                     datasheet.read_pending(CASES / "datasheet_pending"))


def test_least_and_greatest_in_both_orders():
    lines = lines_of(CASES / "datasheet_values.csv")
    small, large = lines[0], lines[1]
    assert small.condition == "input 2 mV"
    assert (small.low, small.typical, small.high) == (
        "-1.72 (fast_1p32V_85C)", "0.18", "0.18 (typ_1p20V_27C)")
    assert large.condition == "input 200 mV"
    assert (large.low, large.typical, large.high) == (
        "-0.4 (typ_1p20V_27C)", "-0.4", "1.2 (fast_1p32V_85C)")
    assert small.limit == "-1.5 to 1.5" and small.unit == "dB" and small.bench == "amplitude"


def test_conditions_outside_the_row_are_left_out():
    lines = lines_of(CASES / "datasheet_values.csv")
    assert [line.condition for line in lines[:2]] == ["input 2 mV", "input 200 mV"]
    current = lines[3]
    assert current.typical == "1.05" and current.low == current.high == ""
    assert current.limit == "at most 1.2"


def test_missing_corner_pending_and_unmeasured_rows():
    lines = lines_of(CASES / "datasheet_values.csv")
    settle, noise = lines[2], lines[4]
    assert settle.high == "6.58 (slow_1p08V_85C)" and settle.low == "3.78 (fast_1p32V_0C)"
    assert settle.status == "unmet, no figure at fast_1p32V_85C"
    assert noise.typical == "not yet measured" and noise.low == "" and noise.status == "not built"


def test_included_limits_and_own_rows():
    lines = lines_of(CASES / "datasheet_values.csv", config=CASES / "datasheet_config.toml")
    assert len(lines) == 7
    assert lines[-1].about.startswith("Loop amplitude error") and lines[-1].typical == "not in these runs"


def test_table_names_each_run(tmp_path):
    output = tmp_path / "characteristics.rst"
    status = datasheet.main(["--values", str(CASES / "datasheet_values.csv"), "CI run at commit X",
                             "--config", str(CASES / "datasheet_limits.toml"),
                             "--pending", str(CASES / "datasheet_pending"), "--output", str(output)])
    text = output.read_text()
    assert status == 0
    assert "funask/datasheet.py" in text.splitlines()[0]
    assert "1. CI run at commit X" in text
    assert "     - -1.72 (fast_1p32V_85C)" in text


def test_repeated_figures_of_one_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "loop_margin,typ_1p20V_27C,88.7,deg,schematic\n"
                    "loop_margin,typ_1p20V_27C,52.5,deg,schematic\n"
                    "loop_margin,typ_1p20V_27C,59.1,deg,schematic\n"
                    "loop_margin,fast_1p32V_0C,47.0,deg,schematic\n"
                    "loop_margin,fast_1p32V_0C,91.2,deg,schematic\n")
    margin = lines_of(path)[5]
    assert margin.typical == "52.5"
    assert margin.low == "47 (fast_1p32V_0C)" and margin.high == "91.2 (fast_1p32V_0C)"
    assert margin.status == "no figure at slow_1p08V_85C, fast_1p32V_85C"


def test_two_runs_must_agree_where_they_overlap(tmp_path):
    lines = lines_of(CASES / "datasheet_values.csv", CASES / "datasheet_values.csv")
    assert lines[0].runs == [0] and lines[0].low == "-1.72 (fast_1p32V_85C)"
    other = tmp_path / "values.csv"
    other.write_text("row,where,value,unit,netlist\namplitude,slow_1p08V_85C vin=0.2,0.31,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        lines_of(CASES / "datasheet_values.csv", other)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\namplitude,typ_1p20V_27C,0.1,dB\n",
    "row,where,value,unit,netlist\namplitude,typ_1p20V_27C,0.1,dB\n",
    "row,where,value,unit,netlist\namplitude,,0.1,dB,schematic\n",
    "row,where,value,unit,netlist\namplitude,typ_1p20V_27C vin,0.1,dB,schematic\n",
    "row,where,value,unit,netlist\namplitude,typ_1p20V_27C,inf,dB,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "datasheet_garbled.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "no_such_values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(CASES / "no_such_limits.toml")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(CASES / "no_such_pending")
    output = tmp_path / "characteristics.rst"
    assert datasheet.main(["--values", str(CASES / "datasheet_garbled.csv"), "run",
                           "--config", str(CASES / "datasheet_limits.toml"),
                           "--pending", str(CASES / "datasheet_pending"),
                           "--output", str(output)]) == 1
    assert not output.exists()


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\namplitude,slow_1p08V_0C vin=0.002,0.1,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        lines_of(path)


@pytest.mark.parametrize("row, text", [
    ({"max": 5}, "3"), ({"min": 45}, "1"), ({"min": -1.5, "max": 1.5}, "1 to 3")])
def test_typical_worst_follows_the_limit(row, text):
    assert datasheet.typical_text(row, [2.0, 3.0, 1.0]) == text
    assert datasheet.typical_text(row, [1.0, 3.0, 2.0]) == text


def test_mismatch_statistic_goes_into_the_condition():
    lines = lines_of(CASES / "datasheet_values.csv", CASES / "datasheet_sigma.csv",
                     config=CASES / "datasheet_config.toml")
    mismatch = lines[-1]
    assert mismatch.condition == "input 20 mV, sigma of 20 samples"
    assert mismatch.typical == "3.71" and mismatch.low == mismatch.high == ""
    assert mismatch.runs == [1]


def test_samples_give_their_worst(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "noise,typ_1p20V_27C sample 1,6.1,nV/rtHz,schematic\n"
                    "noise,typ_1p20V_27C sample 2,7.4,nV/rtHz,schematic\n"
                    "noise,typ_1p20V_27C sample 3,6.9,nV/rtHz,schematic\n")
    noise = lines_of(path)[4]
    assert noise.condition == "worst of 3 samples" and noise.typical == "7.4"


@pytest.mark.parametrize("where", ["typ_1p20V_27C sample x", "typ_1p20V_27C vin=0.002 sample"])
def test_garbled_sample_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where(where)
