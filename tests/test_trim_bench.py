from pathlib import Path

import numpy as np
import pytest

from funask import trim, trim_bench
from funask.trim_bench import BenchError

CASES = Path(__file__).parent / "cases"


def test_header_moves_to_the_tester_and_keeps_the_die():
    original = (CASES / "trim_header.spice").read_text()
    header = trim_bench.tester_header(original)
    assert ".temp 27\n" in header and ".param vdd=1.2\n" in header
    assert ".temp 85" not in header and "vdd=1.08" not in header
    for line in original.splitlines():
        if line.startswith((".lib", ".option")):
            assert line in header


@pytest.mark.parametrize("drop", [".temp", ".param vdd"])
def test_header_without_its_corner_lines_fails(drop):
    lines = (CASES / "trim_header.spice").read_text().splitlines()
    with pytest.raises(BenchError):
        trim_bench.tester_header("\n".join(line for line in lines if not line.startswith(drop)))


def test_header_with_two_supplies_fails():
    text = (CASES / "trim_header.spice").read_text() + ".param vdd=1.2\n"
    with pytest.raises(BenchError):
        trim_bench.tester_header(text)


def test_deck_parameters_are_replaced():
    deck = "* title\n.param vin=0.02 vcstart=0.41\n.include $ROOT/x.sp\nr1 a b vcstart=3\n"
    text = trim_bench.fill_deck(deck, {"vcstart": 0.3985})
    assert ".param vin=0.02 vcstart=0.3985\n" in text
    assert "r1 a b vcstart=3" in text
    assert "$ROOT" not in text


def test_deck_without_the_parameter_fails():
    with pytest.raises(BenchError):
        trim_bench.fill_deck(".param vin=0.02\n", {"vcstart": 0.4})


def test_reading_times_from_the_log():
    assert trim_bench.read_times(CASES / "trim_read.log") == (14.5e-6, 22e-6, 27.5e-6)


@pytest.mark.parametrize("name", ["trim_read_garbled.log", "trim_read_short.log", "no_such.log"])
def test_reading_times_garbled_or_missing_fail(name):
    with pytest.raises((BenchError, OSError)):
        trim_bench.read_times(CASES / name)


def test_window_mean_of_a_ramp_is_its_middle():
    t = np.linspace(0, 4e-6, 4001)
    assert trim_bench.window_mean(t, 2 * t, 3e-6) == pytest.approx(5e-6, rel=1e-3)


def test_window_mean_needs_points():
    t = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(BenchError):
        trim_bench.window_mean(t, t, 2e-6)


def test_settled_reads_a_drift():
    t = np.linspace(0, 4e-6, 8001)
    ripple = 2e-3 * np.sin(2 * np.pi * 20e6 * t)
    assert trim_bench.settled(t, 0.41 + 0.1e-3 * t / 2e-6 + ripple, 4e-6) == pytest.approx(0.1e-3, rel=0.05)
    with pytest.raises(BenchError):
        trim_bench.settled(t, 0.41 - 0.6e-3 * t / 2e-6 + ripple, 4e-6)


def test_straight_die_passes_through_its_readings():
    die = {"tp_off": 0.13, trim.UNTRIMMED_CODE: {"tp_on": 0.39, "vc": 0.409},
           trim.SLOPE_CODE: {"tp_on": 0.37, "vc": 0.413}}
    straight = trim_bench.StraightDie(die)
    assert straight(trim.UNTRIMMED_CODE) == pytest.approx((0.39, 0.13))
    assert straight(trim.SLOPE_CODE) == pytest.approx((0.37, 0.13))
    assert straight(10)[0] == pytest.approx(0.38)
    assert straight(4)[0] == pytest.approx(0.41)
    assert trim_bench.vc_for_code(die, 10) == pytest.approx(0.411)
    assert trim_bench.vc_for_code(die, 6) == pytest.approx(0.407)


def test_code_bits():
    assert trim_bench.check_bits(0b1011) == {"code_t3": 1, "code_t2": 0, "code_t1": 1, "code_t0": 1}
    assert trim_bench.code_bits(0b0100) == {"slope_t3": 0, "slope_t2": 1, "slope_t1": 0, "slope_t0": 0}
