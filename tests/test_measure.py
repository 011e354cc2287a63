from pathlib import Path

import numpy as np
import pytest

from funask import measure, post

CASES = Path(__file__).parent / "cases"
PATTERN = [int(bit) for bit in post.PATTERN]


def data_trace(bits, latency, first=15e-6, bit=1e-6, vdd=1.2, edge=5e-9):
    times = np.arange(0, first + (len(bits) + 1) * bit, 2e-9)
    level = np.zeros_like(times)
    for index, value in enumerate(bits):
        start = first + index * bit + latency
        level[(times >= start) & (times < start + bit)] = value
    kernel = np.ones(int(edge / 2e-9)) / int(edge / 2e-9)
    return times, vdd * np.convolve(level, kernel, mode="same")


def write_columns(path, x, *vectors):
    rows = np.column_stack([column for vector in vectors for column in (x, vector)])
    np.savetxt(path, rows, fmt="%.9e")


# wrdata files

def test_read_wrdata_round_trip(tmp_path):
    x = np.linspace(0, 1e-6, 11)
    write_columns(tmp_path / "w.txt", x, 2 * x, -x)
    read_x, (first, second) = measure.read_wrdata(tmp_path / "w.txt", 2)
    assert np.allclose(read_x, x) and np.allclose(first, 2 * x) and np.allclose(second, -x)


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "ragged_wrdata.txt", "missing.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / name, 2 if name.startswith("ragged") else 1)


# bit decisions

def test_decisions_recover_pattern_and_latency():
    times, data = data_trace(PATTERN, 180e-9)
    decided, latency = measure.decide_bits(times, data, 15e-6, 1e-6, 16, 0.6, 0.45e-6)
    assert measure.bit_errors(PATTERN, decided) == 0
    assert latency == pytest.approx(180e-9, abs=6e-9)


def test_one_flipped_bit_is_one_error():
    flipped = list(PATTERN)
    flipped[5] ^= 1
    times, data = data_trace(flipped, 100e-9)
    decided, _ = measure.decide_bits(times, data, 15e-6, 1e-6, 16, 0.6, 0.45e-6)
    assert measure.bit_errors(PATTERN, decided) == 1


def test_inverted_data_fails_every_bit():
    times, data = data_trace([1 - bit for bit in PATTERN], 100e-9)
    decided, _ = measure.decide_bits(times, data, 15e-6, 1e-6, 16, 0.6, 0.45e-6)
    assert measure.bit_errors(PATTERN, decided) == 16


def test_late_data_beyond_latency_gives_errors():
    times, data = data_trace(PATTERN, 700e-9)
    decided, _ = measure.decide_bits(times, data, 15e-6, 1e-6, 16, 0.6, 0.45e-6)
    assert measure.bit_errors(PATTERN, decided) > 0


def test_short_data_trace_fails():
    times, data = data_trace(PATTERN, 100e-9)
    keep = times < 25e-6
    with pytest.raises(measure.MeasurementError):
        measure.decide_bits(times[keep], data[keep], 15e-6, 1e-6, 16, 0.6, 0.45e-6)


def test_bit_strings():
    assert measure.parse_bits("101") == [1, 0, 1]
    with pytest.raises(measure.MeasurementError):
        measure.parse_bits("10a1")
    with pytest.raises(measure.MeasurementError):
        measure.bit_errors([1, 0], [1, 0, 1])


# amplitude

@pytest.mark.parametrize("amplitude", [0.2, 0.1, 0.02])
def test_cycle_amplitude_of_a_sine(amplitude):
    times = np.arange(0, 2.001e-6, 0.7e-9)
    vod = 0.05 + amplitude * np.sin(2 * np.pi * 20e6 * times + 0.4)
    _, cycles = measure.cycle_amplitude(times, vod, 50e-9, 1e-6, 2e-6)
    assert cycles.size == 20
    assert np.allclose(cycles, amplitude, rtol=2e-3)


def test_cycle_amplitude_on_coarse_uneven_steps():
    # steps of 1.5 to 2.5 ns, as ngspice takes them with a 2 ns largest step; a straight line
    # between them reads about 0.5% low
    rng = np.random.default_rng(7)
    times = np.concatenate([[0], np.cumsum(rng.uniform(1.5e-9, 2.5e-9, 1200))])
    times = np.insert(times, 500, times[500])
    vod = 0.2 * np.sin(2 * np.pi * 20e6 * times + 1.1)
    _, cycles = measure.cycle_amplitude(times, vod, 50e-9, 0.5e-6, 2.0e-6)
    assert np.allclose(cycles, 0.2, rtol=2e-4)


def test_cycle_amplitude_follows_a_step():
    times = np.arange(0, 2e-6, 0.5e-9)
    vod = np.where(times < 1e-6, 0.1, 0.3) * np.sin(2 * np.pi * 20e6 * times)
    centres, cycles = measure.cycle_amplitude(times, vod, 50e-9, 0.5e-6, 1.5e-6)
    assert cycles[centres < 1e-6] == pytest.approx(0.1, rel=1e-2)
    assert cycles[centres > 1e-6] == pytest.approx(0.3, rel=1e-2)


def test_cycle_amplitude_window_outside_trace_fails():
    times = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_amplitude(times, np.sin(times), 50e-9, 0.5e-6, 1.5e-6)


def test_to_db():
    assert measure.to_db(0.2, 0.2) == pytest.approx(0)
    assert measure.to_db(0.1, 0.2) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.to_db(0.0, 0.2)


def test_settle_time_of_a_decay():
    times = np.linspace(0, 10e-6, 1001)
    error = np.where(times < 2e-6, 0, 12 * np.exp(-(times - 2e-6) / 1e-6))
    # 12 exp(-x) = 1 at x = ln 12
    assert measure.settle_time(times, error, 2e-6, 1.0) == pytest.approx(np.log(12) * 1e-6, abs=2e-8)
    assert measure.settle_time(times, -error, 2e-6, 1.0) == pytest.approx(np.log(12) * 1e-6, abs=2e-8)


def test_settle_time_unsettled_fails():
    times = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(times, np.full_like(times, 3.0), 2e-6, 1.0)


@pytest.mark.parametrize("values", [[0.5, -1.2, 0.8], [0.8, -1.2, 0.5], [-1.2, 0.8, 0.5]])
def test_window_extremes_in_any_order(values):
    low, high = measure.window_extremes([1, 2, 3], values, 1, 3)
    assert (low, high) == (-1.2, 0.8)


# phase margin

def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 10, 701)
    loop = two_pole(frequency, 1000, 1e5, 1e8)
    # exact: unity at f with |T| = 1, PM = 180 - atan(f/1e5) - atan(f/1e8)
    fine = np.logspace(7, 9, 200001)
    unity = fine[np.argmin(np.abs(np.abs(two_pole(fine, 1000, 1e5, 1e8)) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 1e5) + np.arctan(unity / 1e8))
    margin, crossing = measure.phase_margin(frequency, loop)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(unity, rel=0.02)
    assert 45 < margin < 60


def test_phase_margin_picks_worst_crossing_in_both_orders():
    frequency = np.logspace(3, 9, 601)
    magnitude = np.where(frequency < 1e5, 10.0, np.where(frequency < 1e6, 0.5,
                         np.where(frequency < 1e7, 5.0, 0.1)))
    for first, second in ((-100.0, -150.0), (-150.0, -100.0)):
        phase = np.where(frequency < 5e4, -60.0, np.where(frequency < 3e5, first, second))
        margin, _ = measure.phase_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
        assert margin == pytest.approx(30.0, abs=1e-6)


def test_phase_margin_rejects_positive_feedback_and_no_gain():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, -two_pole(frequency, 1000, 1e5, 1e8))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e5, 1e8))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, two_pole(frequency, np.nan, 1e5, 1e8))


@pytest.mark.parametrize("gain", [0.97, 1.0, 1.05])
def test_closed_loop_margin_matches_the_loop(gain):
    frequency = np.logspace(3, 10, 701)
    # an integrating loop, as a track loop on its hold capacitor, with a second pole at 20 MHz
    loop = 1e7 / (1j * frequency) / (1 + 1j * frequency / 2e7)
    response = gain * loop / (1 + loop)
    margin, crossing = measure.closed_loop_phase_margin(frequency, response)
    # exact: |T| = 1 at 9.10 MHz, where the second pole takes 24.5 degrees
    assert crossing == pytest.approx(9.10e6, rel=0.02)
    assert margin == pytest.approx(65.5, abs=0.5)


def test_closed_loop_margin_rejects_what_is_no_follower():
    frequency = np.logspace(3, 10, 701)
    loop = 1e7 / (1j * frequency) / (1 + 1j * frequency / 2e7)
    with pytest.raises(measure.MeasurementError):
        measure.closed_loop_phase_margin(frequency, loop / (1 - loop))
    with pytest.raises(measure.MeasurementError):
        measure.closed_loop_phase_margin(frequency, 0.1 * loop / (1 + loop))
    with pytest.raises(measure.MeasurementError):
        measure.closed_loop_phase_margin(frequency[:3], loop[:3] / (1 + loop[:3]))


def injection_traces(frequency):
    """A driver of 10 kohm and a 160 fF load, with equal impedances at 100 MHz, behind a
    two-pole amplifier: the traces that a series voltage and a shunt current of one each give."""
    amplifier = two_pole(frequency, 100, 1e6, 400e6)
    ratio = 1e4 * 2j * np.pi * frequency * 160e-15
    loop = amplifier / (1 + ratio)
    voltage_gain = amplifier + ratio
    current_gain = (1 + amplifier) / ratio
    load_voltage = 1 / (1 + voltage_gain)
    load_current = 1 / (1 + current_gain)
    return loop, (-voltage_gain * load_voltage, load_voltage, current_gain * load_current, load_current)


def test_double_injection_reads_the_loaded_loop():
    frequency = np.logspace(3, 10, 141)
    loop, traces = injection_traces(frequency)
    fine = np.logspace(3, 10, 70001)
    expected, unity = measure.phase_margin(fine, injection_traces(fine)[0])
    margin, crossing = measure.double_injection_phase_margin(frequency, *traces)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(unity, rel=0.02)
    assert 20 < margin < 50
    # the series voltage alone misses the load's pole by tens of degrees
    alone, _ = measure.phase_margin(frequency, -traces[0] / traces[1])
    assert alone > expected + 20
    # currents read the wrong way round give another loop
    driver_voltage, load_voltage, driver_current, load_current = traces
    with pytest.raises(measure.MeasurementError):
        measure.double_injection_phase_margin(frequency, driver_voltage, load_voltage, load_current,
                                              driver_current)


def test_double_injection_rejects_missing_or_garbled_traces():
    frequency = np.logspace(3, 10, 141)
    _, traces = injection_traces(frequency)
    driver_voltage, load_voltage, driver_current, load_current = traces
    with pytest.raises(measure.MeasurementError):
        measure.double_injection_phase_margin(frequency, driver_voltage, load_voltage, driver_current,
                                              0 * load_current)
    with pytest.raises(measure.MeasurementError):
        measure.double_injection_phase_margin(frequency, driver_voltage[:-1], load_voltage,
                                              driver_current, load_current)
    garbled = driver_current.copy()
    garbled[40] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.double_injection_phase_margin(frequency, driver_voltage, load_voltage, garbled,
                                              load_current)


# idle bits and settling

def test_idle_bits_find_a_pulse_only_where_it_is():
    times = np.arange(0, 3.001e-6, 2e-9)
    supply = np.minimum(times / 1e-6, 1.0) * 1.2
    data = np.zeros_like(times)
    data[(times > 1.4e-6) & (times < 1.5e-6)] = 1.2
    assert measure.idle_bits(times, data, supply, 0.0, 1e-6, 3) == [0, 1, 0]
    # a level of 0.45 V is low at 1.2 V but high while the ramp is at 0.8 V
    data = np.where((times > 0.6e-6) & (times < 0.7e-6), 0.45, 0.0)
    assert measure.idle_bits(times, data, supply, 0.0, 1e-6, 3) == [1, 0, 0]
    data = np.where(times > 2.5e-6, 0.45, 0.0)
    assert measure.idle_bits(times, data, supply, 0.0, 1e-6, 3) == [0, 0, 0]


def test_idle_bits_need_the_whole_idle_time():
    times = np.arange(0, 2e-6, 2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.idle_bits(times, 0 * times, 1.2 + 0 * times, 0.0, 1e-6, 3)
    with pytest.raises(measure.MeasurementError):
        measure.idle_bits(times, 0 * times[:-1], 1.2 + 0 * times, 0.0, 1e-6, 1)


def test_settled_movement_ignores_ripple_and_dither_and_sees_drift():
    times = np.arange(0, 4.0001e-6, 0.5e-9)
    ripple = 5e-3 * np.sin(2 * np.pi * 20e6 * times)
    assert measure.settled_movement(times, 0.3 + ripple, 50e-9, 2e-6, 4e-6) < 1e-5
    # a charge pump stepping 1 mV up and down does not move, though a slow one tilts the fit a little
    dither = 1e-3 * (np.floor(times / 100e-9) % 2)
    assert measure.settled_movement(times, 0.3 + dither + ripple, 50e-9, 2e-6, 4e-6) < 0.2e-3
    slow_dither = 1e-3 * (np.floor(times / 200e-9) % 2)
    assert measure.settled_movement(times, 0.3 + slow_dither, 50e-9, 2e-6, 4e-6) < 0.35e-3
    drift = 0.3 + 1e-3 * times / 4e-6 + ripple
    assert measure.settled_movement(times, drift, 50e-9, 2e-6, 4e-6) == pytest.approx(0.5e-3, rel=0.05)
    falling = 0.3 - 1.2e-3 * times / 4e-6 + ripple
    assert measure.settled_movement(times, falling, 50e-9, 2e-6, 4e-6) == pytest.approx(0.6e-3, rel=0.1)


def test_settled_movement_window_outside_fails():
    times = np.arange(0, 4e-6, 0.5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.settled_movement(times, 0 * times, 50e-9, 3e-6, 5e-6)


# decision margin

def margin_traces(bits, one_level, zero_level, latency=0.2e-6, first=15e-6, bit=1e-6):
    times = np.arange(0, first + (len(bits) + 1) * bit, 5e-9)
    threshold = np.full_like(times, 0.1)
    envelope = np.full_like(times, 0.1 - zero_level)
    for index, value in enumerate(bits):
        start = first + index * bit + latency
        inside = (times >= start) & (times < start + bit)
        envelope[inside] = 0.1 + one_level if value else 0.1 - zero_level
    return times, envelope, threshold


@pytest.mark.parametrize("one_level, zero_level, expected", [(0.05, 0.03, 0.03), (0.03, 0.05, 0.03)])
def test_decision_margin_takes_the_nearer_side(one_level, zero_level, expected):
    times, envelope, threshold = margin_traces([1, 0, 1, 1, 0], one_level, zero_level)
    margin = measure.decision_margin(times, envelope, threshold, 15e-6, 1e-6, [1, 0, 1, 1, 0], 0.2e-6)
    assert margin == pytest.approx(expected, abs=1e-9)


def test_decision_margin_is_negative_for_a_wrong_bit():
    times, envelope, threshold = margin_traces([1, 0, 1], 0.05, 0.02)
    margin = measure.decision_margin(times, envelope, threshold, 15e-6, 1e-6, [1, 1, 1], 0.2e-6)
    assert margin == pytest.approx(-0.02, abs=1e-9)


def test_decision_margin_needs_the_latency():
    # read without the latency, the early quarter of each bit still shows the previous bit
    times, envelope, threshold = margin_traces([1, 0], 0.05, 0.03, latency=0.4e-6)
    margin = measure.decision_margin(times, envelope, threshold, 15e-6, 1e-6, [1, 0], 0.0)
    assert margin < 0
    assert measure.decision_margin(times, envelope, threshold, 15e-6, 1e-6, [1, 0], 0.4e-6) > 0


def test_decision_margin_rejects_bad_input():
    times, envelope, threshold = margin_traces([1, 0], 0.05, 0.03)
    with pytest.raises(measure.MeasurementError):
        measure.decision_margin(times, envelope[:-3], threshold, 15e-6, 1e-6, [1, 0], 0.2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.decision_margin(times[:2000], envelope[:2000], threshold[:2000], 15e-6, 1e-6, [1, 0], 0.2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.decision_margin(times, envelope, threshold, 15e-6, 1e-6, [1, 0], 1.5e-6)
    envelope[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.decision_margin(times, envelope, threshold, 15e-6, 1e-6, [1, 0], 0.2e-6)
