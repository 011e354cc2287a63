from pathlib import Path

import numpy as np
import pytest

from funask import measure, post
from test_measure import PATTERN, data_trace, write_columns


def envelope_trace(times):
    envelope = np.zeros_like(times)
    envelope[(times >= 3e-6) & (times < post.FIRST_BIT_S)] = 1
    for index, bit in enumerate(PATTERN):
        start = post.FIRST_BIT_S + index * post.BIT_S
        envelope[(times >= start) & (times < start + post.BIT_S)] = bit
    return envelope


def pattern_folder(tmp_path, bits, latency):
    times, data = data_trace(bits, latency)
    times = np.append(times, times[-1] + np.arange(1, 300) * 2e-9)
    data = np.append(data, np.zeros(299))
    write_columns(tmp_path / "pattern.txt", times, data, envelope_trace(times), np.full_like(times, 1.2))
    return tmp_path


def test_pattern_counts_errors(tmp_path, capsys):
    post.pattern(pattern_folder(tmp_path, PATTERN, 200e-9))
    assert "bit_errors = 0" in capsys.readouterr().out
    flipped = list(PATTERN)
    flipped[0] ^= 1
    flipped[9] ^= 1
    post.pattern(pattern_folder(tmp_path, flipped, 200e-9))
    assert "bit_errors = 2" in capsys.readouterr().out


def test_amplitude_figures(tmp_path, capsys):
    times = np.arange(0, 15.0001e-6, 0.5e-9)
    write_columns(tmp_path / "amplitude.txt", times, 0.1 * np.sin(2 * np.pi * 20e6 * times))
    post.amplitude(tmp_path)
    out = capsys.readouterr().out
    assert "error_db = -6.02" in out
    assert "error_mv = -100" in out


def test_attack_figures(tmp_path, capsys):
    times = np.arange(0, 36e-6, 0.5e-9)
    amplitude = np.full_like(times, 0.2)
    small = (times >= post.SMALL_STEP_S) & (times < post.LARGE_STEP_S)
    amplitude[small] = 0.2 * 10 ** (-0.2 / 20)
    large = (times >= post.LARGE_STEP_S) & (times < post.LARGE_STEP_S + 1e-6)
    amplitude[large] = 0.2 * 10 ** (6 / 20)
    dip = (times >= post.LARGE_STEP_S + 1e-6) & (times < post.LARGE_STEP_S + 2e-6)
    amplitude[dip] = 0.2 * 10 ** (-1.2 / 20)
    amplitude[(times >= post.ZERO_RUN_END_S - 4e-6) & (times < post.ZERO_RUN_END_S)] = 1e-4
    after = (times >= post.ZERO_RUN_END_S) & (times < post.ZERO_RUN_END_S + post.BIT_S)
    amplitude[after] = 0.2 * 10 ** (0.7 / 20)
    write_columns(tmp_path / "attack.txt", times, amplitude * np.sin(2 * np.pi * 20e6 * times))
    post.attack(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["small_low_db"]) == pytest.approx(-0.2, abs=0.02)
    assert float(figures["settle_us"]) == pytest.approx(2.0, abs=0.06)
    assert float(figures["low_db"]) == pytest.approx(-1.2, abs=0.02)
    assert float(figures["zero_run_high_db"]) == pytest.approx(0.7, abs=0.02)
    assert float(figures["zero_run_low_db"]) == pytest.approx(0.7, abs=0.02)


def test_stability_maps_loops_to_figures(tmp_path, capsys):
    frequency = np.logspace(3, 10, 701)
    loop = 1000 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))
    into = np.full_like(loop, 1.0)
    out = -loop * into
    write_columns(tmp_path / "loop_detector_peak.txt", frequency,
                  out.real, out.imag, into.real, into.imag)
    post.stability(tmp_path)
    assert "detector_pm_deg = 5" in capsys.readouterr().out
    write_columns(tmp_path / "loop_mystery.txt", frequency, out.real, out.imag, into.real, into.imag)
    with pytest.raises(measure.MeasurementError):
        post.stability(tmp_path)


def test_missing_run_files_fail(tmp_path):
    for bench in (post.pattern, post.amplitude, post.attack, post.noise, post.stability):
        with pytest.raises(measure.MeasurementError):
            bench(tmp_path)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "pattern"]) == 1
    assert post.main(["post", "nothing"]) == 2


CASES = Path(__file__).parent / "cases"


def test_noise_contributors_from_a_run():
    values = post.read_assignments(CASES / "noise_contributors.txt")
    ranked = post.noise_contributors(values)
    assert [name for name, _ in ranked] == ["n.xr.nr1", "n.xm1.nsg13_lv_nmos", "rs"]
    # input-referred: output total over the gain 3.4716/4.3778
    assert ranked[0][1] == pytest.approx(2.364156 * 4.377770 / 3.471603, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_contributors_rank_in_either_order(order):
    entries = [("onoise_a", 1e-9), ("onoise_a_thermal", 1e-9), ("onoise_b", 3e-9), ("onoise_b_flicker", 3e-9)]
    values = dict(entries[::order])
    values.update({"onoise_spectrum": 2e-9, "inoise_spectrum": 1e-9})
    assert post.noise_contributors(values) == [("b", 1.5), ("a", 0.5)]


def test_noise_garbled_or_missing_fails(tmp_path):
    (tmp_path / "contributors.txt").write_text("onoise_a = 1e-9\nonoise_b = lots\n")
    with pytest.raises(measure.MeasurementError):
        post.noise(tmp_path)
    with pytest.raises(measure.MeasurementError):
        post.noise_contributors({"onoise_a": 1e-9, "onoise_a_thermal": 1e-9})
