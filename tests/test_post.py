from pathlib import Path

import numpy as np
import pytest

from funask import measure, post
from test_measure import PATTERN, data_trace, injection_traces, write_columns


def envelope_trace(times, pattern=PATTERN):
    envelope = np.zeros_like(times)
    envelope[(times >= 3e-6) & (times < post.FIRST_BIT_S)] = 1
    for index, bit in enumerate(pattern):
        start = post.FIRST_BIT_S + index * post.BIT_S
        envelope[(times >= start) & (times < start + post.BIT_S)] = bit
    return envelope


def pattern_folder(tmp_path, bits, latency, idle_pulse=None, pattern=PATTERN):
    times, data = data_trace(bits, latency)
    times = np.append(times, times[-1] + np.arange(1, 300) * 2e-9)
    data = np.append(data, np.zeros(299))
    supply = np.minimum(times / 1e-6, 1.0) * 1.2
    if idle_pulse is not None:
        data[(times >= idle_pulse) & (times < idle_pulse + 0.3e-6)] = supply[times >= idle_pulse][0]
    envelope = envelope_trace(times, pattern)
    # receiver ENV follows the carrier 0.1 us late, 40 mV either side of VTH
    env = 0.2 + 0.04 * (2 * np.interp(times - 0.1e-6, times, envelope) - 1)
    write_columns(tmp_path / "pattern.txt", times, data, envelope, supply, env, np.full_like(times, 0.2))
    return tmp_path


def test_pattern_counts_errors(tmp_path, capsys):
    post.pattern(pattern_folder(tmp_path, PATTERN, 200e-9))
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "margin_mv = 40" in out
    assert "sent    000" + post.PATTERN in out
    flipped = list(PATTERN)
    flipped[0] ^= 1
    flipped[9] ^= 1
    post.pattern(pattern_folder(tmp_path, flipped, 200e-9))
    assert "bit_errors = 2" in capsys.readouterr().out


@pytest.mark.parametrize("pulse, errors", [(0.6e-6, 1), (1.5e-6, 1), (2.2e-6, 1), (0.1e-6, 0)])
def test_pattern_counts_idle_pulses(tmp_path, capsys, pulse, errors):
    # a pulse while the supply is below half its level is not counted
    post.pattern(pattern_folder(tmp_path, PATTERN, 200e-9, idle_pulse=pulse))
    assert f"bit_errors = {errors}" in capsys.readouterr().out


def test_pattern_mismatch_reads_the_short_pattern(tmp_path, capsys):
    short = [int(bit) for bit in post.MISMATCH_PATTERN]
    post.pattern_mismatch(pattern_folder(tmp_path, short, 150e-9, pattern=short))
    assert "bit_errors = 0" in capsys.readouterr().out
    with pytest.raises(measure.MeasurementError):
        post.pattern(tmp_path)


def amplitude_folder(tmp_path, level, vc_drift):
    times = np.arange(0, 20.0001e-6, 0.5e-9)
    write_columns(tmp_path / "amplitude.txt", times, level * np.sin(2 * np.pi * 20e6 * times))
    hold = np.arange(0, 20.0001e-6, 2e-9)
    vc = 0.4 + vc_drift * hold / hold[-1] + 2e-3 * np.sin(2 * np.pi * 20e6 * hold)
    write_columns(tmp_path / "vc.txt", hold, vc)
    return tmp_path


def test_amplitude_figures(tmp_path, capsys):
    post.amplitude(amplitude_folder(tmp_path, 0.1, 0.0))
    out = capsys.readouterr().out
    assert "error_db = -6.02" in out
    assert "error_mv = -100" in out


def test_amplitude_unsettled_fails(tmp_path):
    # 6 mV over 20 us is 0.6 mV over the last 2 us
    with pytest.raises(measure.MeasurementError, match="not settled"):
        post.amplitude(amplitude_folder(tmp_path, 0.2, 6e-3))
    post.amplitude(amplitude_folder(tmp_path, 0.2, 4e-3))


def attack_folder(tmp_path, cases):
    """Each case: (overshoot dB, settle us, dip dB, after the zero run dB) for one 20 dB step."""
    times = np.arange(0, 39.1e-6, 0.5e-9)
    error = np.zeros_like(times)
    small = (times >= post.SMALL_STEP_S) & (times < post.SMALL_STEP_S + 1e-6)
    error[small] = -0.2
    for (step, _, run_start, run_end), (over, settle, dip, after) in zip(post.ATTACK_STEPS, cases):
        error[(times >= step) & (times < step + settle * 1e-6 - 1e-6)] = over
        error[(times >= step + settle * 1e-6 - 1e-6) & (times < step + settle * 1e-6)] = dip
        error[(times >= run_start) & (times < run_end)] = -60
        error[(times >= run_end) & (times < run_end + post.BIT_S)] = after
    amplitude = 0.2 * 10 ** (error / 20)
    write_columns(tmp_path / "attack.txt", times, amplitude * np.sin(2 * np.pi * 20e6 * times))
    hold = np.arange(0, 39.1e-6, 10e-9)
    write_columns(tmp_path / "holds.txt", hold, hold * 1e4, 0.8 + 0 * hold, 0.4 + hold * 1e3)
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_attack_figures_take_the_worse_step(tmp_path, capsys, order):
    cases = [(6.0, 2.0, -1.2, 0.7), (3.0, 3.0, -1.1, -0.4)][::order]
    post.attack(attack_folder(tmp_path, cases))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["small_low_db"]) == pytest.approx(-0.2, abs=0.02)
    assert float(figures["settle_us"]) == pytest.approx(3.0, abs=0.06)
    assert float(figures["low_db"]) == pytest.approx(-1.2, abs=0.02)
    assert float(figures["zero_run_high_db"]) == pytest.approx(0.7, abs=0.02)
    assert float(figures["zero_run_low_db"]) == pytest.approx(-0.4, abs=0.02)


def test_attack_prints_the_start_up_state(tmp_path, capsys):
    post.attack(attack_folder(tmp_path, [(6.0, 2.0, -1.2, 0.7), (3.0, 3.0, -1.1, -0.4)]))
    assert "at 6 us from the ramp: VC 0.0600 V, VPK 0.8000 V, VVL 0.4060 V" in capsys.readouterr().out


def test_attack_without_holds_fails(tmp_path):
    folder = attack_folder(tmp_path, [(6.0, 2.0, -1.2, 0.7), (3.0, 3.0, -1.1, -0.4)])
    (folder / "holds.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        post.attack(folder)


@pytest.mark.parametrize("order", [1, -1])
def test_attack_unsettled_step_gives_no_settling_figure(tmp_path, capsys, order):
    cases = [(6.0, 12.0, 0.0, 0.0), (3.0, 2.0, -1.1, 0.0)][::order]
    post.attack(attack_folder(tmp_path, cases))
    out = capsys.readouterr().out
    assert "settle_us" not in out
    assert "not within 1 dB" in out
    assert "low_db = -1.1" in out


def test_attack_settling_ends_at_the_small_step(tmp_path, capsys):
    folder = attack_folder(tmp_path, [(6.0, 4.0, -0.3, 0.0), (3.0, 2.0, -0.3, 0.0)])
    t, (vod,) = measure.read_wrdata(folder / "attack.txt", 1)
    lifted = (t >= post.SMALL_STEP_S) & (t < post.SMALL_STEP_S + 0.3e-6)
    vod[lifted] *= 10 ** (1.2 / 20) / 10 ** (-0.2 / 20)
    write_columns(folder / "attack.txt", t, vod)
    post.attack(folder)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(3.0, abs=0.06)
    assert float(figures["small_low_db"]) == pytest.approx(-0.2, abs=0.02)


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


def test_stability_double_injection_gives_both_figures(tmp_path, capsys):
    frequency = np.logspace(3, 10, 141)
    _, traces = injection_traces(frequency)
    columns = [part for trace in traces for part in (trace.real, trace.imag)]
    write_columns(tmp_path / "double_cmfb_fixed_max.txt", frequency, *columns)
    post.stability(tmp_path)
    out = capsys.readouterr().out
    assert "cmfb_pm_deg = 41.8" in out
    assert "cmfb_fixed_pm_deg = 41.8" in out
    assert "(double injection)" in out
    write_columns(tmp_path / "double_cmfb_fixed_max.txt", frequency, *columns[:4])
    with pytest.raises(measure.MeasurementError):
        post.stability(tmp_path)


def test_missing_run_files_fail(tmp_path):
    for bench in (post.pattern, post.pattern_mismatch, post.amplitude, post.attack, post.noise,
                  post.stability):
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
