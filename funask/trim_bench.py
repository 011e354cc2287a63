"""Trim bench: the tester procedure on one die at 1.2 V and 27 C, then its code at the corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from funask import measure, trim
from funask.measure import CARRIER_HZ, SETTLED_VC_V, SETTLED_WINDOW_S, TARGET_V

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "trim"

TESTER_VDD = 1.2
TESTER_TEMP = 27
READ_WINDOW_S = 1e-6

# VC a little on the high-gain side of where each process settles at code 1000, 20 mV, 1.2 V and
# 27 C, so the loop comes in by gain-down, its fast direction
VC_START = {"tt": 0.4075, "ss": 0.4075, "ff": 0.4075}
VC_MARGIN_V = 1e-3


class BenchError(RuntimeError):
    pass


def tester_header(text, vdd=TESTER_VDD, temp=TESTER_TEMP):
    """The corner's header at the tester's supply and temperature, with its process and seed kept."""
    lines = text.splitlines()
    temps = [i for i, line in enumerate(lines) if re.match(r"\.temp\s", line)]
    supplies = [i for i, line in enumerate(lines) if re.match(r"\.param\s+vdd\s*=", line)]
    if len(temps) != 1 or len(supplies) != 1:
        raise BenchError("header does not hold exactly one .temp and one .param vdd line")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def fill_deck(template, params):
    """The deck with $ROOT filled in and each named .param default replaced."""
    text = template.replace("$ROOT", str(ROOT))
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}\s*=\s*)(\S+)", re.MULTILINE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", text)
        if count != 1:
            raise BenchError(f"deck has {count} defaults for parameter {name}")
    return text


def run_spice(folder, header, netlist, template, params):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    body = fill_deck(template.read_text(), params)
    deck.write_text(header + f".include {netlist}\n" + body)
    log = folder / "run.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} in {folder}")
    for marker in ("Error", "error:", "aborted", "Timestep too small", "timestep too small"):
        if marker in text:
            raise BenchError(f"ngspice reports '{marker}' in {log}")
    return folder


def settled(t, vc, end):
    movement = measure.settled_movement(t, vc, 1 / CARRIER_HZ, end - SETTLED_WINDOW_S, end)
    if movement > SETTLED_VC_V:
        raise BenchError(f"loop not settled: VC moves {movement * 1e3:.2f} mV over the 2 us before {end * 1e6:g} us")
    return movement


def window_mean(t, v, end, width=READ_WINDOW_S):
    inside = (t >= end - width) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few points before {end * 1e6:g} us")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def amplitude_at(t, vod, end):
    _, cycles = measure.cycle_amplitude(t, vod, 1 / CARRIER_HZ, end - READ_WINDOW_S, end)
    return float(np.mean(cycles))


def code_bits(code):
    return {f"slope_t{bit}": (code >> bit) & 1 for bit in range(4)}


def check_bits(code):
    return {f"code_t{bit}": (code >> bit) & 1 for bit in range(4)}


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def read_times(log):
    """The moments of the three readings, as the reading deck echoes them."""
    times = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"(first_read|second_read|off_read) = (\S+)$", line.strip())
        if match:
            try:
                times[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{log}: unreadable line {line.strip()[:60]!r}") from None
    if len(times) != 3:
        raise BenchError(f"{log}: the reading times are not all there ({', '.join(times) or 'none'})")
    return times["first_read"], times["second_read"], times["off_read"]


def read_die(folder):
    """Transistor readings of one reading run: TP and the true amplitude at both codes, TP off."""
    first_read, second_read, off_read = read_times(folder / "run.log")
    t, (tp, vc) = measure.read_wrdata(folder / "tp.txt", 2)
    t_amplitude, (vod,) = measure.read_wrdata(folder / "amplitude.txt", 1)
    if t[-1] < off_read * (1 - 1e-6):
        raise BenchError(f"reading run stopped at {t[-1] * 1e6:.3g} us")
    die = {"tp_off": window_mean(t, tp, off_read)}

    # TP off must have come to rest, since its filter still moves after the tone stops
    drift = window_mean(t, tp, off_read, READ_WINDOW_S / 2) - window_mean(
        t, tp, off_read - READ_WINDOW_S / 2, READ_WINDOW_S / 2)
    if abs(drift) > 0.1e-3:
        raise BenchError(f"TP off still moves {drift * 1e3:.2f} mV in the last half microsecond")

    for code, end in ((trim.UNTRIMMED_CODE, first_read), (trim.SLOPE_CODE, second_read)):
        movement = settled(t, vc, end)
        die[code] = {
            "tp_on": window_mean(t, tp, end),
            "vc": window_mean(t, vc, end),
            "amplitude": amplitude_at(t_amplitude, vod, end),
            "vc_movement": movement,
        }
    return die


def check_amplitude(folder):
    t, (vod,) = measure.read_wrdata(folder / "amplitude.txt", 1)
    t_hold, (vc,) = measure.read_wrdata(folder / "vc.txt", 1)
    stop = t[-1]
    movement = settled(t_hold, vc, stop)
    return amplitude_at(t, vod, stop), window_mean(t_hold, vc, stop), movement


class StraightDie:
    """The die as a straight line through its two transistor readings, for the code search."""

    def __init__(self, die):
        self.tp_off = die["tp_off"]
        self.untrimmed = die[trim.UNTRIMMED_CODE]["tp_on"]
        self.per_code = (die[trim.SLOPE_CODE]["tp_on"] - self.untrimmed) / (
            trim.SLOPE_CODE - trim.UNTRIMMED_CODE)

    def __call__(self, code):
        return self.untrimmed + self.per_code * (code - trim.UNTRIMMED_CODE), self.tp_off


def vc_for_code(die, code):
    low, high = die[trim.UNTRIMMED_CODE]["vc"], die[trim.SLOPE_CODE]["vc"]
    return low + (high - low) * (code - trim.UNTRIMMED_CODE) / (trim.SLOPE_CODE - trim.UNTRIMMED_CODE)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError, OSError) as error:
        print(f"trim bench: no corner to run ({error})", file=sys.stderr)
        return 2
    if process not in VC_START:
        print(f"trim bench: no VC start for process {process}", file=sys.stderr)
        return 2

    try:
        # readings at code 1000 and the slope code, then the tone off, at the tester's conditions
        tester = tester_header(header)
        params = {"vcstart": VC_START[process]}
        params.update(code_bits(trim.SLOPE_CODE))
        spent = cpu_seconds()
        run_spice(folder / "read", tester, netlist, DECKS / "read.sp", params)
        print(f"reading run: {cpu_seconds() - spent:.0f} CPU s")
        die = read_die(folder / "read")
        for code in (trim.UNTRIMMED_CODE, trim.SLOPE_CODE):
            reading = die[code]
            print(f"code {code:04b}: TP on {reading['tp_on']:.5f} V, amplitude "
                  f"{reading['amplitude'] * 1e3:.3f} mV, VC {reading['vc']:.4f} V "
                  f"(moves {reading['vc_movement'] * 1e3:.3f} mV over 2 us)")
        print(f"TP off {die['tp_off']:.5f} V")

        # code search on the die's model
        result = trim.trim(StraightDie(die))
        print(f"search read codes {', '.join(f'{code:04b}' for code in result.readings)}; "
              f"slope {result.slope:.4f} V/V, {result.amplitude_v * 1e3:.2f} mV at code 1000 by TP")

        # the chosen code on transistors at the tester's conditions, then at the corner's
        vc_start = vc_for_code(die, result.code) - VC_MARGIN_V
        params = {"vcstart": vc_start, **check_bits(result.code)}
        spent = cpu_seconds()
        run_spice(folder / "check_tester", tester, netlist, DECKS / "check.sp", params)
        print(f"check run at {TESTER_VDD:g} V, {TESTER_TEMP:g} C: {cpu_seconds() - spent:.0f} CPU s")
        amplitude, vc, _ = check_amplitude(folder / "check_tester")
        tester_residual = amplitude - TARGET_V
        if (vdd, temp) != (TESTER_VDD, TESTER_TEMP):
            params["vcstart"] = vc - VC_MARGIN_V
            spent = cpu_seconds()
            run_spice(folder / "check_corner", header, netlist, DECKS / "check.sp", params)
            print(f"check run at the corner: {cpu_seconds() - spent:.0f} CPU s")
            amplitude, vc, _ = check_amplitude(folder / "check_corner")
    except (trim.TrimError, BenchError, measure.MeasurementError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    untrimmed = die[trim.UNTRIMMED_CODE]
    step = (untrimmed["amplitude"] - die[trim.SLOPE_CODE]["amplitude"]) / (
        trim.SLOPE_CODE - trim.UNTRIMMED_CODE)
    slope = (untrimmed["tp_on"] - die[trim.SLOPE_CODE]["tp_on"]) / (step * (trim.SLOPE_CODE - trim.UNTRIMMED_CODE))
    emit("code", result.code)
    # The row's lone max must catch a residual on either side, so residual_mv is the magnitude.
    emit("residual_mv", abs(amplitude - TARGET_V) * 1e3)
    emit("residual_signed_mv", (amplitude - TARGET_V) * 1e3)
    emit("tester_residual_mv", tester_residual * 1e3)
    emit("untrimmed_mv", (untrimmed["amplitude"] - TARGET_V) * 1e3)
    emit("tp_error_mv", (result.amplitude_v - untrimmed["amplitude"]) * 1e3)
    emit("drift_mv", (amplitude - TARGET_V - tester_residual) * 1e3)
    design = trim.TP_INTERCEPT_V + (untrimmed["tp_on"] - die["tp_off"]) / trim.TP_SLOPE
    emit("tp_error_design_slope_mv", (design - untrimmed["amplitude"]) * 1e3)
    emit("code_step_mv", step * 1e3)
    emit("tp_slope", slope)
    emit("tp_intercept_mv", (untrimmed["amplitude"] - (untrimmed["tp_on"] - die["tp_off"]) / slope) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
