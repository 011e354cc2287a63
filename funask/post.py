"""Figures that a deck's own meas can't give, read from the run folder and printed as name = value."""

import os
import sys
from pathlib import Path

import numpy as np

from funask import measure
from funask.measure import CARRIER_HZ, SETTLED_VC_V, SETTLED_WINDOW_S, TARGET_V

# pattern bench timing, as in benches/pattern.sp; the ramp and the idle time count as zeros
PATTERN = "1011000011010011"
MISMATCH_PATTERN = PATTERN[:9]
IDLE_BITS = 3
FIRST_BIT_S = 15e-6
BIT_S = 1e-6
MAX_LATENCY_S = 0.45e-6

# attack bench timing, as in benches/attack.sp, for each 20 dB step:
# (step, next change of the input, zero run start, zero run end)
ATTACK_STEPS = ((9e-6, 16e-6, 20e-6, 24e-6), (26e-6, 34e-6, 34e-6, 38e-6))
SMALL_STEP_S = 16e-6
EDGE_SKIP_S = 0.1e-6

# the attack bench starts from the supply ramp at 2 mV with no initial condition
STARTUP_PROBE_S = 6e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def pattern(folder, bits=PATTERN):
    t, (data, envelope, supply, env, vth) = measure.read_wrdata(folder / "pattern.txt", 5)
    threshold = float(np.median(supply)) / 2
    carried, _ = measure.decide_bits(t, envelope, FIRST_BIT_S, BIT_S, len(bits), 0.5, 0.0)
    if list(carried) != measure.parse_bits(bits):
        raise measure.MeasurementError("the bench's envelope does not carry the pattern " + bits)
    idle = measure.idle_bits(t, data, supply, 0.0, BIT_S, IDLE_BITS)
    decided, latency = measure.decide_bits(
        t, data, FIRST_BIT_S, BIT_S, len(bits), threshold, MAX_LATENCY_S)
    sent = [0] * IDLE_BITS + list(carried)
    decided = idle + list(decided)
    print(f"sent    {''.join(map(str, sent))} (the first {IDLE_BITS} bits are the ramp and idle time)")
    print(f"decided {''.join(map(str, decided))} (latency {latency * 1e9:.0f} ns)")
    emit("bit_errors", measure.bit_errors(sent, decided))
    margin = measure.decision_margin(t, env, vth, FIRST_BIT_S, BIT_S, carried, latency)
    emit("margin_mv", margin * 1e3)


def amplitude(folder):
    t, (vod,) = measure.read_wrdata(folder / "amplitude.txt", 1)
    t_hold, (vc,) = measure.read_wrdata(folder / "vc.txt", 1)
    stop = t[-1]
    movement = measure.settled_movement(t_hold, vc, 1 / CARRIER_HZ, stop - SETTLED_WINDOW_S, stop)
    if movement > SETTLED_VC_V:
        raise measure.MeasurementError(
            f"loop not settled: VC moves {movement * 1e3:.2f} mV over the last 2 us")
    print(f"VC moves {movement * 1e3:.3f} mV over the last 2 us")
    _, cycles = measure.cycle_amplitude(t, vod, 1 / CARRIER_HZ, stop - 1e-6, stop)
    mean = float(np.mean(cycles))
    emit("error_db", float(measure.to_db(mean, TARGET_V)))
    emit("error_mv", (mean - TARGET_V) * 1e3)


def attack(folder):
    t_hold, holds = measure.read_wrdata(folder / "holds.txt", 3)
    start = [float(np.interp(STARTUP_PROBE_S, t_hold, trace)) for trace in holds]
    print("at 6 us from the ramp: VC {:.4f} V, VPK {:.4f} V, VVL {:.4f} V".format(*start))

    t, (vod,) = measure.read_wrdata(folder / "attack.txt", 1)
    last_run_end = ATTACK_STEPS[-1][3]
    times, cycles = measure.cycle_amplitude(
        t, vod, 1 / CARRIER_HZ, ATTACK_STEPS[0][0] - 1e-6, last_run_end + BIT_S)
    error = measure.to_db(cycles, TARGET_V)
    np.savetxt(folder / "attack_amplitude.txt", np.column_stack([times, error]),
               header="time_s error_db")

    settles, lows, run_lows, run_highs = [], [], [], []
    for step, next_change, run_start, run_end in ATTACK_STEPS:
        # the 1 dB step can lift a loop sitting at target past 1 dB, so it ends the window
        before_change = times < next_change
        try:
            settle = measure.settle_time(times[before_change], error[before_change], step, 1.0)
            settled = f"settled in {settle * 1e6:.3g} us"
        except measure.MeasurementError:
            # no settling figure is printed then, so its row reads as not measured
            settle = None
            settled = "not within 1 dB when the input next changes"
        settles.append(settle)
        lows.append(measure.window_extremes(times, error, step, run_start)[0])
        run_low, run_high = measure.window_extremes(
            times, error, run_end + EDGE_SKIP_S, run_end + BIT_S)
        run_lows.append(run_low)
        run_highs.append(run_high)
        print(f"step at {step * 1e6:g} us: {settled}, "
              f"lowest {lows[-1]:.3g} dB, after the zero run {run_low:.3g} to {run_high:.3g} dB")
    small_low, _ = measure.window_extremes(times, error, SMALL_STEP_S, ATTACK_STEPS[0][2])

    emit("small_low_db", small_low)
    if None not in settles:
        emit("settle_us", max(settles) * 1e6)
    emit("low_db", min(lows))
    emit("zero_run_high_db", max(run_highs))
    emit("zero_run_low_db", min(run_lows))


def read_assignments(path):
    """Lines of the form `name = number`, as ngspice's print writes them."""
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, separator, value = line.rpartition(" = ")
        try:
            if not separator:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError:
            raise measure.MeasurementError(f"{path}: unreadable line {line[:60]!r}") from None
    return values


def noise_contributors(values, count=5):
    """The largest device totals of a .noise run, referred to the input, in nV/rtHz."""
    try:
        gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    except KeyError:
        raise measure.MeasurementError("noise spectra missing") from None
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not totals or gain <= 0:
        raise measure.MeasurementError("no device noise found")
    ranked = sorted(totals, key=lambda name: values[name], reverse=True)[:count]
    return [(name[len("onoise_"):], values[name] / gain * 1e9) for name in ranked]


def noise(folder):
    for device, input_nv in noise_contributors(read_assignments(folder / "contributors.txt")):
        print(f"noise from {device}: {input_nv:.3g} nV/rtHz at the input")


LOOP_FIGURES = {"offset": "offset_pm_deg", "detector": "detector_pm_deg", "cmfb": "cmfb_pm_deg"}

# loops with a figure of their own besides their kind's
OWN_FIGURES = {"cmfb_fixed": "cmfb_fixed_pm_deg"}

READINGS = {"loop": "broken", "closed": "closed", "double": "double injection"}


def stability(folder):
    """Broken loops write T's output and input, closed ones (closed_*) the hold against its input,
    and double injections (double_*) the driver and load voltages and then currents at the break."""
    files = [path for kind in READINGS for path in sorted(folder.glob(f"{kind}_*.txt"))]
    if not files:
        raise measure.MeasurementError("no loop gain written")
    for path in files:
        kind, loop = path.stem.split("_", 1)
        figures = [LOOP_FIGURES.get(loop.split("_")[0])]
        if figures[0] is None:
            raise measure.MeasurementError(f"loop {loop} has no figure")
        figures += [figure for prefix, figure in OWN_FIGURES.items() if loop.startswith(prefix)]
        frequency, parts = measure.read_wrdata(path, 8 if kind == "double" else 4)
        traces = [real + 1j * imag for real, imag in zip(parts[::2], parts[1::2])]
        if kind == "double":
            margin, crossing = measure.double_injection_phase_margin(frequency, *traces)
        elif kind == "closed":
            margin, crossing = measure.closed_loop_phase_margin(frequency, traces[0] / traces[1])
        else:
            margin, crossing = measure.phase_margin(frequency, -traces[0] / traces[1])
        print(f"loop {loop} ({READINGS[kind]}): unity gain at {crossing / 1e6:.3g} MHz, margin {margin:.3g} deg")
        for figure in figures:
            emit(figure, margin)


def pattern_mismatch(folder):
    pattern(folder, MISMATCH_PATTERN)


BENCHES = {"pattern": pattern, "pattern_mismatch": pattern_mismatch, "noise": noise, "amplitude": amplitude, "attack": attack, "stability": stability}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m funask.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except measure.MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
