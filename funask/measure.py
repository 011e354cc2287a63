"""Measurements on ngspice results: bit decisions, per-cycle amplitude, settling and phase margin."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

CARRIER_HZ = 20e6
TARGET_V = 0.2

# a loop counts as settled when VC moves at most this much over the last 2 us
SETTLED_WINDOW_S = 2e-6
SETTLED_VC_V = 0.5e-3


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors; returns the x axis and one array a vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number row: {line[:60]!r}") from None
        if len(values) != 2 * columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value that is not finite")
    x = table[:, 0]
    if np.any(np.diff(x) < 0):
        raise MeasurementError(f"{path}: x axis goes backwards")
    return x, [table[:, 2 * index + 1] for index in range(columns)]


def _check_trace(x, v, value_type=float, shortest=2):
    x = np.asarray(x, dtype=float)
    v = np.asarray(v, dtype=value_type)
    if x.ndim != 1 or x.shape != v.shape or x.size < shortest:
        raise MeasurementError("axis and value arrays differ in shape or are too short")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(v))):
        raise MeasurementError("trace holds a value that is not finite")
    return x, v


# bit decisions

def decide_bits(t, data, first_bit, bit_time, count, threshold, max_latency):
    """Sample `data` once a bit, at the bit's centre delayed by the receiver's latency.

    The latency is the median delay from each sent edge to the nearest later DATA crossing,
    found within `max_latency`.  Returns the decided bits (0/1) and the latency in seconds.
    """
    t, data = _check_trace(t, data)
    end = first_bit + count * bit_time
    if t[0] > first_bit or t[-1] < end + max_latency:
        raise MeasurementError("DATA trace does not span the pattern and its latency")
    high = data > threshold
    crossings = t[1:][high[1:] != high[:-1]]
    sent_edges = first_bit + bit_time * np.arange(count + 1)
    delays = []
    for edge in sent_edges:
        later = crossings[(crossings >= edge) & (crossings <= edge + max_latency)]
        if later.size:
            delays.append(later[0] - edge)
    latency = float(np.median(delays)) if delays else 0.0
    centres = first_bit + bit_time * (np.arange(count) + 0.5) + latency
    samples = np.interp(centres, t, data)
    return (samples > threshold).astype(int), latency


def decision_margin(t, envelope, threshold, first_bit, bit_time, bits, latency):
    """Smallest distance of the envelope from the threshold, on the right side, in each bit's
    middle half delayed by `latency`.  A bit read on the wrong side gives a negative margin."""
    t, envelope = _check_trace(t, envelope)
    _, threshold = _check_trace(t, threshold)
    if latency < 0 or latency >= bit_time:
        raise MeasurementError("latency outside one bit time")
    end = first_bit + len(bits) * bit_time + latency
    if t[0] > first_bit or t[-1] < end:
        raise MeasurementError("envelope trace does not span the pattern and its latency")
    lowest = np.inf
    for index, bit in enumerate(bits):
        start = first_bit + (index + 0.25) * bit_time + latency
        inside = (t >= start) & (t <= start + 0.5 * bit_time)
        if not np.any(inside):
            raise MeasurementError("envelope trace has no sample inside a bit")
        distance = envelope[inside] - threshold[inside]
        lowest = min(lowest, float(np.min(distance if bit else -distance)))
    return lowest


def idle_bits(t, data, supply, first_bit, bit_time, count):
    """Bits of the idle time before the carrier, one a `bit_time` from `first_bit`.

    An idle bit reads 1 if DATA rises above half the supply anywhere in it, once the supply is
    above half its final level, because the controller would take any such pulse as data.
    """
    t, data = _check_trace(t, data)
    _, supply = _check_trace(t, supply)
    end = first_bit + count * bit_time
    if t[0] > first_bit or t[-1] < end:
        raise MeasurementError("DATA trace does not span the idle time")
    awake = supply >= 0.5 * supply[-1]
    high = awake & (data > 0.5 * supply)
    bits = []
    for index in range(count):
        start = first_bit + index * bit_time
        inside = (t >= start) & (t < start + bit_time)
        bits.append(int(np.any(high[inside])))
    return bits


def bit_errors(sent, decided):
    sent = np.asarray(sent, dtype=int)
    decided = np.asarray(decided, dtype=int)
    if sent.shape != decided.shape:
        raise MeasurementError("sent and decided bit counts differ")
    return int(np.sum(sent != decided))


def parse_bits(text):
    if not text or any(char not in "01" for char in text):
        raise MeasurementError(f"bit pattern {text!r} is not a string of 0 and 1")
    return [int(char) for char in text]


# per-cycle amplitude

def cycle_amplitude(t, vod, period, start, stop):
    """Amplitude of the carrier's fundamental in each whole cycle from `start` to `stop`.

    Each cycle is resampled on a uniform grid and projected on sine and cosine, so a peak
    that falls between simulator steps is not lost.  The resampling is a cubic spline,
    because a straight line between steps of 2 ns reads a 20 MHz sine 0.5% low.
    Returns cycle centres and amplitudes.
    """
    t, vod = _check_trace(t, vod)
    if start < t[0] or stop > t[-1] or stop - start < period:
        raise MeasurementError("window outside the trace or shorter than one cycle")
    points = 64
    # ngspice repeats a time point at a breakpoint, which a spline can't take
    t, first = np.unique(t, return_index=True)
    centres, samples = _cycle_samples(t, vod[first], period, start, stop, points, CubicSpline)
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    in_phase = 2 * samples @ np.cos(phase) / points
    quadrature = 2 * samples @ np.sin(phase) / points
    return centres, np.hypot(in_phase, quadrature)


def _cycle_samples(t, v, period, start, stop, points, interpolant=None):
    """Each whole cycle from `start` resampled at `points` uniform phases; returns centres and rows.

    Straight lines join the samples unless an interpolant class such as CubicSpline is given.
    """
    cycles = int(math.floor((stop - start) / period + 1e-9))
    grid = start + period * (np.arange(cycles)[:, None] + (np.arange(points)[None, :] + 0.5) / points)
    centres = start + period * (np.arange(cycles) + 0.5)
    if interpolant is None:
        values = np.interp(grid.ravel(), t, v)
    else:
        values = interpolant(t, v)(grid.ravel())
    return centres, values.reshape(cycles, points)


def to_db(amplitude, target):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0) or target <= 0:
        raise MeasurementError("amplitude or target not positive")
    return 20 * np.log10(amplitude / target)


def settle_time(times, error_db, step, tolerance_db):
    """Time after `step` from which |error_db| stays within tolerance up to the last sample."""
    times = np.asarray(times, dtype=float)
    error_db = np.asarray(error_db, dtype=float)
    after = times >= step
    if not np.any(after):
        raise MeasurementError("no amplitude sample after the step")
    times, error_db = times[after], error_db[after]
    outside = np.abs(error_db) > tolerance_db
    if outside[-1]:
        raise MeasurementError("amplitude not within tolerance at the end of the window")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(times[last + 1] - step)


def window_extremes(times, values, start, stop):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (times >= start) & (times <= stop)
    if not np.any(inside):
        raise MeasurementError("no sample in the window")
    return float(values[inside].min()), float(values[inside].max())


# loop stability

def phase_margin(frequency, loop_gain):
    """Lowest phase margin in degrees over every unity-gain crossing of the complex loop gain T.

    T is the return ratio of a negative-feedback loop, so it is near positive real at low
    frequency.  Returns the margin and the frequency of the crossing that sets it.
    """
    frequency, loop_gain = _check_trace(frequency, loop_gain, complex, shortest=3)
    if abs(np.angle(loop_gain[0], deg=True)) > 90:
        raise MeasurementError("loop gain at low frequency is not positive, so the loop is not negative feedback")
    return _lowest_margin(frequency, loop_gain)


def closed_loop_phase_margin(frequency, response):
    """Phase margin of a follower loop from its closed-loop response H = G T / (1 + T).

    The follower's response at low frequency shows that the loop is negative feedback.  G is
    taken from that response, where T is large, so a pair gain slightly off one does not flip
    the sign of T.  An integrating loop reads -90 degrees there.
    """
    frequency, response = _check_trace(frequency, response, complex, shortest=4)
    if not 0.5 < abs(response[0]) < 2 or abs(np.angle(response[0], deg=True)) > 10:
        raise MeasurementError("closed-loop response at low frequency is not a follower's")
    gain = 1 / np.real(1 / response[0])
    difference = gain - response[1:]
    if np.any(difference == 0):
        raise MeasurementError("closed-loop response flat, no loop gain to read")
    return _lowest_margin(frequency[1:], response[1:] / difference)


def double_injection_phase_margin(frequency, driver_voltage, load_voltage, driver_current, load_current):
    """Phase margin of a loop broken where the driver's and the load's impedances are alike.

    The voltages come from a series source at the break (Tv = -v_driver / v_load), the currents
    from a shunt source into the break in a second run (Ti = i_driver / i_load, each flowing away
    from the break).  Middlebrook's double injection gives 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti).
    """
    traces = [_check_trace(frequency, trace, complex, shortest=3)[1]
              for trace in (driver_voltage, load_voltage, driver_current, load_current)]
    driver_voltage, load_voltage, driver_current, load_current = traces
    if np.any(load_voltage == 0) or np.any(load_current == 0):
        raise MeasurementError("no signal on the load side of the break")
    voltage_gain = -driver_voltage / load_voltage
    current_gain = driver_current / load_current
    if np.any(voltage_gain + current_gain + 2 == 0):
        raise MeasurementError("voltage and current loop gains cancel, no loop gain to read")
    loop_gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    return phase_margin(frequency, loop_gain)


def _lowest_margin(frequency, loop_gain):
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency axis not rising")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain at the lowest frequency is not above one")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_magnitude = np.log10(magnitude)
    crossings = np.nonzero((log_magnitude[:-1] > 0) & (log_magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise MeasurementError("loop gain never falls to one in the swept range")
    margins = []
    for index in crossings:
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        log_f = math.log10(frequency[index]) + share * (
            math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + crossing_phase, 10 ** log_f))
    return min(margins)


# settling

def settled_movement(t, v, period, start, stop):
    """How far `v` moves from `start` to `stop`: the straight-line fit of its per-cycle means.

    The fit reads a drift and not the dither of a bang-bang charge pump around its balance
    point, and per-cycle means drop the ripple at `period`.
    """
    t, v = _check_trace(t, v)
    if start < t[0] or stop > t[-1] or stop - start < 2 * period:
        raise MeasurementError("settling window outside the trace or shorter than two cycles")
    centres, samples = _cycle_samples(t, v, period, start, stop, 32)
    means = samples.mean(axis=1)
    slope = np.polyfit(centres - centres[0], means, 1)[0]
    return float(abs(slope) * (stop - start))
