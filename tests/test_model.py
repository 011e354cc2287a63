import math
from pathlib import Path

import numpy as np
import pytest

from funask import measure, model

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / model.CARRIER_HZ


# ngspice logs

def test_echoed_rows_and_garbled_rows():
    text = "Note: gmin stepping\nlaw 0 37.5 49.8\nlaw 0.05 35.7 48.0\n"
    table = model.echoed(text, "law")
    assert table.shape == (2, 3)
    assert table[1, 2] == pytest.approx(48.0)
    with pytest.raises(model.ModelError):
        model.echoed(text + "law 0.1 nan-ish 47\n", "law")
    with pytest.raises(model.ModelError):
        model.echoed(text + "law 0.1 47\n", "law")
    with pytest.raises(model.ModelError):
        model.echoed("no rows here\n", "law")


def test_assigned_value_missing_and_garbled():
    text = "loop_capacitance = 9.8e-12\nother = 1\n"
    assert model.assigned(text, "loop_capacitance") == pytest.approx(9.8e-12)
    with pytest.raises(model.ModelError):
        model.assigned(text, "missing")
    with pytest.raises(model.ModelError):
        model.assigned("loop_capacitance = x\n", "loop_capacitance")


def test_log_with_an_error_fails():
    model.check_log("Note: Simulation executed from .control section\n", "deck")
    for line in ("Error: RHS \"x\" invalid", "doAnalyses: TRAN:  Timestep too small",
                 "tran simulation(s) aborted"):
        with pytest.raises(model.ModelError):
            model.check_log("ok\n" + line + "\n", "deck")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "detector.txt", 4)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "garbled_wrdata.txt", 1)


def test_corner_needs_its_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08"}
    corner = model.Corner(environ)
    assert corner.vdd == pytest.approx(1.08)
    deck = corner.deck("title", "body $ROOT\n", top=True, vin=0.02)
    assert deck.startswith("* title\n")
    assert ".param vin=0.02" in deck and "$ROOT" not in deck
    with pytest.raises(model.ModelError):
        model.Corner({key: value for key, value in environ.items() if key != "SIGNOFF_VDD"})
    netlist.unlink()
    with pytest.raises(model.ModelError):
        model.Corner(environ)


# VGA law

def law_sweep(slope_db_per_v=-60.0, top_db=36.0, fixed_db=12.0):
    vc = np.arange(model.LAW_POINTS) * model.LAW_STEP_V
    vga = top_db + slope_db_per_v * vc
    return vc, vga, vga + fixed_db


def test_law_points_and_inverse():
    law = model.fit_law(*law_sweep())
    assert law["fixed_gain_db"] == pytest.approx(12.0)
    assert law["law0"] == pytest.approx(36.0)
    assert law["law22"] == pytest.approx(36.0 - 60 * 1.1)
    assert model.law_gain_db(law, 0.5) == pytest.approx(18.0)
    assert model.vc_for_gain(law, 18.0) == pytest.approx(0.5, abs=1e-3)
    assert model.vc_for_gain(law, 30.0) == pytest.approx(0.3, abs=1e-3)
    # beyond the ends the law is flat, so the inverse stops at the sweep's end
    assert model.vc_for_gain(law, 80.0) == pytest.approx(0.0)


def test_law_needs_the_full_sweep():
    vc, vga, chain = law_sweep()
    with pytest.raises(model.ModelError):
        model.fit_law(vc[:-1], vga[:-1], chain[:-1])
    with pytest.raises(model.ModelError):
        model.fit_law(vc * 2, vga, chain)


# detector

def ramp_run(turn=0.21):
    """The upward amplitude ramp of the detector run, with a loop current that turns at `turn`."""
    t = np.arange(0, 6.3e-6, 1e-9)
    level = np.interp(t, [0, 1e-6, 6e-6, 6.3e-6], [0.14, 0.14, 0.26, 0.26])
    vod = level * np.sin(2 * np.pi * model.CARRIER_HZ * t)
    return t, vod, np.tanh((level - turn) / 0.005)


def test_turn_on_the_ramp():
    for turn in (0.17, 0.21):
        assert model.turn_amplitude(*ramp_run(turn)) == pytest.approx(turn, abs=1.5e-3)


def test_turn_with_the_current_reversed_fails():
    t, vod, current = ramp_run()
    with pytest.raises(model.ModelError):
        model.turn_amplitude(t, vod, -current)
    with pytest.raises(model.ModelError):
        model.turn_amplitude(t[:500], vod[:500], current[:500])


def dda_curve(errors):
    """Gain-up -1 mV/us, 0.4 V/us per V of error near balance, 5 mV/us slow down, 60 mV/us
    fast down beyond 50 mV of error."""
    proportional = np.clip(4e5 * errors, -1e3, 5e3)
    return proportional + 55e3 * (errors > 50e-3)


def test_loop_rates_known_curve():
    errors = np.linspace(-0.12, 0.09, 300)
    rates = dda_curve(errors)
    values = model.loop_rates(errors, rates, np.array([59e3, 60e3]))
    assert values["up_rate"] == pytest.approx(-1e3)
    assert values["down_rate"] == pytest.approx(5e3)
    assert values["fast_rate"] == pytest.approx(55e3)
    assert values["band"] == pytest.approx(4e5, rel=0.05)
    assert values["fast_error"] == pytest.approx(50e-3, abs=1e-3)


def test_loop_rates_with_the_sign_swapped_fail():
    errors = np.linspace(-0.12, 0.09, 300)
    with pytest.raises(model.ModelError):
        model.loop_rates(errors, -dda_curve(errors), np.array([60e3]))
    with pytest.raises(model.ModelError):
        model.loop_rates(errors[:10], dda_curve(errors)[:10], np.array([60e3]))


def hold_run():
    """Both holds at their clamps, then released at 200 mV/us beyond 20 mV and bled at 30 mV/us."""
    t = np.arange(6.5e-6, 9.5e-6, 1e-9)
    off = model.CARRIER_OFF_S

    def hold(clamp, release, bleed):
        excursion = np.full_like(t, clamp)
        after = t > off
        fast_time = (clamp - 0.02) / release
        elapsed = t[after] - off
        excursion[after] = np.where(elapsed < fast_time, clamp - release * elapsed,
                                    0.02 - bleed * (elapsed - fast_time))
        return excursion

    vpk = model.REFP_V + hold(0.1, 200e3, 30e3)
    vvl = model.REFN_V - hold(0.07, 250e3, 20e3)
    return t, vpk, vvl


def test_hold_rates_known_answers():
    values = model.hold_rates(*hold_run())
    assert values["peak_release"] == pytest.approx(200e3, rel=0.01)
    assert values["valley_release"] == pytest.approx(250e3, rel=0.01)
    assert values["peak_bleed"] == pytest.approx(30e3, rel=0.01)
    assert values["valley_bleed"] == pytest.approx(20e3, rel=0.01)
    assert values["peak_clamp"] == pytest.approx(0.1)
    assert values["valley_clamp"] == pytest.approx(0.07)


def test_hold_that_never_bleeds_fails():
    t, vpk, vvl = hold_run()
    with pytest.raises(model.ModelError):
        model.hold_rates(t, np.full_like(t, 0.9), vvl)


# rectifier and TP

def test_tp_line_slope_and_dead_zone():
    amplitudes = np.array([0.15, 0.2, 0.25])
    tp_off = 0.15
    slope, dead = model.tp_line(amplitudes, tp_off + 1.4 * (amplitudes - 0.03), tp_off)
    assert slope == pytest.approx(1.4)
    assert dead == pytest.approx(0.03)
    with pytest.raises(model.ModelError):
        model.tp_line(amplitudes, tp_off - amplitudes, tp_off)
    with pytest.raises(model.ModelError):
        model.tp_line(np.array([0.2]), np.array([0.4]), tp_off)


def test_window_mean_and_empty_window():
    t = np.linspace(0, 1e-6, 101)
    assert model.window_mean(t, 2 * t / 1e-6, (0, 1e-6)) == pytest.approx(1.0)
    with pytest.raises(model.ModelError):
        model.window_mean(t, t, (2e-6, 3e-6))


# agreement

def test_agreement_picks_the_worst_in_either_order():
    model_amplitudes = [0.2, 0.195, 0.2]
    transistors = [0.2, 0.2, 0.21]
    worst, index = model.agreement_db(model_amplitudes, transistors)
    assert index == 2
    assert worst == pytest.approx(20 * math.log10(0.21 / 0.2))
    worst, index = model.agreement_db(transistors[::-1], model_amplitudes[::-1])
    assert index == 0
    assert worst == pytest.approx(20 * math.log10(0.21 / 0.2))


def test_agreement_needs_matching_positive_amplitudes():
    with pytest.raises(model.ModelError):
        model.agreement_db([0.2, 0.2], [0.2])
    with pytest.raises(model.ModelError):
        model.agreement_db([0.2, 0.0], [0.2, 0.2])
