import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from funask import measure, plots

CASES = Path(__file__).parent / "cases"


def rectifier_folder(tmp_path, name="typ_1p20V_27C_amp_0.08"):
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(CASES / "rectifier_levels_run.log", folder / "run.log")
    return folder


def test_test_point_is_on_less_off_against_the_fundamental(tmp_path):
    points = plots.test_point(rectifier_folder(tmp_path))
    # a full-wave rectified sine averages 2/pi of its peak
    expected = [(100 * math.pi / 2, 175.0), (120 * math.pi / 2, 225.0), (150 * math.pi / 2, 300.0)]
    assert np.allclose(points, expected)


def test_test_point_needs_every_level(tmp_path):
    folder = rectifier_folder(tmp_path)
    text = (folder / "run.log").read_text().replace("tp_high ", "tp_hi ")
    (folder / "run.log").write_text(text)
    with pytest.raises(measure.MeasurementError):
        plots.test_point(folder)
    with pytest.raises(measure.MeasurementError):
        plots.test_point(tmp_path / "no_such_run")


def test_log_assignments_keep_the_first_and_fail_when_empty(tmp_path):
    values = plots.read_log_assignments(CASES / "rectifier_levels_run.log")
    assert values["tp_off"] == 0.125 and values["pins_high"] == 0.15
    empty = tmp_path / "run.log"
    empty.write_text("No. of Data Rows : 3\n")
    with pytest.raises(measure.MeasurementError):
        plots.read_log_assignments(empty)
    empty.write_text("tp_off = 0.1x\n")
    with pytest.raises(measure.MeasurementError):
        plots.read_log_assignments(empty)


def test_law_reads_the_sweep_and_skips_the_node_listing():
    vc, chain = plots.read_law(CASES / "vga_law_run.log")
    assert np.allclose(vc, [0, 0.025, 0.05]) and np.allclose(chain, [49.8, 48.9, 48.0])


@pytest.mark.parametrize("name", ["vga_law_garbled.log", "no_such.log", "rectifier_levels_run.log"])
def test_law_fails_on_bad_logs(name):
    with pytest.raises(measure.MeasurementError):
        plots.read_law(CASES / name)


def test_corner_order_and_names():
    folders = [Path("fast_1p32V_85C"), Path("typ_1p20V_27C_vin_0.2"), Path("fast_1p32V_0C"),
               Path("slow_1p08V_85C")]
    assert [folder.name for folder in plots.ordered(folders)] == [
        "typ_1p20V_27C_vin_0.2", "slow_1p08V_85C", "fast_1p32V_0C", "fast_1p32V_85C"]
    assert plots.corner_of("typ_1p20V_27C_amp_0.16") == "typ_1p20V_27C"


def test_tp_level_draws(tmp_path):
    output = tmp_path / "tp.png"
    plots.tp_level([rectifier_folder(tmp_path)], output, "test")
    assert output.stat().st_size > 1000


def test_pattern_needs_the_input_level_in_the_folder_name(tmp_path):
    folder = tmp_path / "typ_1p20V_27C"
    folder.mkdir()
    with pytest.raises(measure.MeasurementError):
        plots.pattern([folder], tmp_path / "pattern.png", "test")
