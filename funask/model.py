"""Verilog-A receiver model: parameters from block runs at the corner, runs of the compiled model."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from funask import measure
from funask.measure import CARRIER_HZ, SETTLED_VC_V, SETTLED_WINDOW_S, TARGET_V

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "funask_rx.osdi"
BLOCK_DECKS = ROOT / "benches" / "model"

REFP_V = 0.8
REFN_V = 0.4

# parameters that the Verilog-A module takes, in its own names
MODEL_PARAMETERS = (
    "vdd", "refp", "refn", "vc_lo", "vc_step", *(f"law{k}" for k in range(23)), "fixed_gain_db", "swing", "attack", "peak_bleed", "valley_bleed", "peak_release",
    "valley_release", "peak_clamp", "valley_clamp", "turn", "offset", "trim_units", "band",
    "up_rate", "down_rate", "fast_rate", "fast_error", "env_pole", "env_off", "env_slope", "vth",
    "tp_off", "tp_slope", "tp_dead", "tp_scale", "tp_tau", "hysteresis_share", "comparator_tau")

# detector block run timing, as in benches/model/detector.sp
RAMP_UP = (1e-6, 6.2e-6)
RAMP_TOP = (6.0e-6, 6.3e-6)
CLAMP_WINDOW = (6.8e-6, 7.3e-6)
CARRIER_OFF_S = 7.31e-6

# rectifier block run: carrier off, then three levels; each figure is averaged over the last 1 us
RECTIFIER_OFF = (3e-6, 4e-6)
RECTIFIER_LEVELS = ((6.5e-6, 7.5e-6), (10e-6, 11e-6), (13.5e-6, 14.5e-6))


class ModelError(measure.MeasurementError):
    pass


# ngspice

def run_ngspice(deck, folder, name):
    """Write `deck` as NAME.sp in `folder`, run ngspice in batch mode there and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    check_log(text, name)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}")
    return text


def check_log(text, name):
    """ngspice can finish with exit code 0 after a failed analysis, so its log is read too."""
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "singular matrix" in lowered:
            raise ModelError(f"{name}: {line.strip()[:100]}")
        if "simulation(s) aborted" in lowered or "no such" in lowered and "osdi" in lowered:
            raise ModelError(f"{name}: {line.strip()[:100]}")


def echoed(text, key):
    """Rows that a deck echoes as `KEY number number ...`."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != key:
            continue
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise ModelError(f"unreadable {key} line {line[:60]!r}") from None
    if not rows or len({len(row) for row in rows}) != 1:
        raise ModelError(f"no {key} rows, or rows of unequal length")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{key} row with a value that is not finite")
    return table


def assigned(text, name):
    """The last `name = number` that a log holds."""
    value = None
    for line in text.splitlines():
        left, separator, right = line.partition("=")
        if separator and left.strip() == name:
            try:
                value = float(right.split()[0])
            except (ValueError, IndexError):
                raise ModelError(f"unreadable value of {name}: {line[:60]!r}") from None
    if value is None or not math.isfinite(value):
        raise ModelError(f"{name} missing from the log")
    return value


# corner

class Corner:
    """What signoff hands a command bench: the header, the cells' netlists and the corner."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.name = environ.get("SIGNOFF_CORNER", "corner")
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise ModelError(f"{missing.args[0]} is not set") from None
        except ValueError:
            raise ModelError("SIGNOFF_VDD is not a number") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")

    def deck(self, title, body, top=False, **parameters):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        if top:
            lines.append(f".include {ROOT / 'circuits' / 'funask_rx.sp'}")
        lines += [f".param {key}={value:.6g}" for key, value in parameters.items()]
        return "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))


def block_deck(name):
    text = (BLOCK_DECKS / f"{name}.sp").read_text()
    # the deck's own title line is dropped, the composed deck has one
    return text.split("\n", 1)[1]


# VGA law

LAW_POINTS = 23
LAW_STEP_V = 0.05


def fit_law(vc, vga_db, chain_db):
    """The model's law is the VGA's gain in dB at the swept VC, straight between the points;
    the fixed-gain stage is the mean of the chain's gain less the VGA's."""
    vc = np.asarray(vc, dtype=float)
    vga_db = np.asarray(vga_db, dtype=float)
    chain_db = np.asarray(chain_db, dtype=float)
    if vc.size != LAW_POINTS or vc.shape != vga_db.shape or vc.shape != chain_db.shape:
        raise ModelError(f"VGA sweep must have {LAW_POINTS} points")
    if np.max(np.abs(np.diff(vc) - LAW_STEP_V)) > 1e-6:
        raise ModelError(f"VGA sweep not in steps of {LAW_STEP_V} V")
    law = {f"law{k}": float(gain) for k, gain in enumerate(vga_db)}
    law.update(vc_lo=float(vc[0]), vc_step=LAW_STEP_V,
               fixed_gain_db=float(np.mean(chain_db - vga_db)))
    return law


def law_points(params):
    vc = params["vc_lo"] + params["vc_step"] * np.arange(LAW_POINTS)
    return vc, np.array([params[f"law{k}"] for k in range(LAW_POINTS)]) + params["fixed_gain_db"]


def law_gain_db(params, vc):
    """Total gain of the model, VGA law plus fixed-gain stage, at VC."""
    return np.interp(vc, *law_points(params))


def vc_for_gain(params, gain_db):
    """The VC at which the model's total gain is `gain_db`, from a fine grid of its law."""
    vc, _ = law_points(params)
    grid = np.linspace(vc[0], vc[-1], 2201)
    return float(grid[np.argmin(np.abs(law_gain_db(params, grid) - gain_db))])


def vga_law(corner, folder):
    text = run_ngspice(corner.deck("model block run: VGA law", block_deck("vga_law")),
                       folder, "vga_law")
    table = echoed(text, "law")
    law = fit_law(table[:, 0], table[:, 1], table[:, 2])
    law["common_mode"] = assigned(text, "common_mode")
    law["vga_common_mode"] = assigned(text, "vga_common_mode")
    return law


# detector

def turn_amplitude(t, vod, current, window=RAMP_UP):
    """Amplitude at which the loop current first turns from gain-up to gain-down on a rising
    ramp, read as the detector bench reads it: the peak in the 50 ns before the crossing."""
    t, vod = measure._check_trace(t, vod)
    _, current = measure._check_trace(t, current)
    inside = np.nonzero((t >= window[0]) & (t <= window[1]))[0]
    if inside.size < 2:
        raise ModelError("detector trace does not span the ramp")
    positive = current[inside] > 0
    rising = inside[1:][positive[1:] & ~positive[:-1]]
    if rising.size == 0:
        raise ModelError("loop current does not turn to gain-down on the ramp")
    crossing = t[rising[0]]
    return float(np.max(vod[(t >= crossing - 50e-9) & (t <= crossing)]))


def loop_rates(errors, rates, top_rates):
    """DDA rates on VC from the loop current on the upward ramp, against the DDA error there.

    The error is read as twice the amplitude's distance from where that ramp turns the current,
    because the ramp's lag would otherwise show as an offset.  The saturated gain-up rate is the
    plateau below the turn, the slow gain-down rate the plateau of the positive rates under a
    quarter of the fast one, and the fast rate the highest on the ramp's flat top, less the slow
    one.  The proportional gain is the slope through the samples between the two plateaus.
    """
    errors = np.asarray(errors, dtype=float)
    rates = np.asarray(rates, dtype=float)
    top_rates = np.asarray(top_rates, dtype=float)
    if errors.shape != rates.shape or top_rates.size == 0:
        raise ModelError("loop rates and errors differ in count")
    up = rates[errors < -40e-3]
    highest = float(np.max(top_rates))
    slow = rates[(rates > 0) & (rates < 0.25 * highest)]
    if up.size < 3 or slow.size < 3:
        raise ModelError("loop current sampled too sparsely against the amplitude")
    up_rate = float(np.median(up))
    down_rate = float(np.median(slow))
    fast_rate = highest - down_rate
    if not (up_rate < 0 < down_rate < fast_rate):
        raise ModelError("loop rates have the wrong sign or order")
    between = (rates > 0.8 * up_rate) & (rates < 0.8 * down_rate) & (np.abs(errors) < 40e-3)
    if np.count_nonzero(between) < 2:
        raise ModelError("no sample between the gain-up and gain-down plateaus")
    band = float(np.polyfit(errors[between], rates[between], 1)[0])
    if band <= 0:
        raise ModelError("loop current falls with the error near balance")
    beyond = np.nonzero((errors > 0) & (rates > down_rate + 0.5 * fast_rate))[0]
    if beyond.size == 0:
        raise ModelError("fast gain-down never reached")
    return {"up_rate": up_rate, "down_rate": down_rate, "band": band,
            "fast_rate": fast_rate, "fast_error": float(errors[beyond[0]])}


def steepest_fall(t, v, start, span=50e-9):
    """Largest fall rate of `v` over `span` from `start` on, in V/s."""
    t, v = measure._check_trace(t, v)
    grid = np.arange(start, t[-1] - span, span / 5)
    if grid.size < 2:
        raise ModelError("trace too short for a fall rate")
    return float(np.max((np.interp(grid, t, v) - np.interp(grid + span, t, v)) / span))


def hold_rates(t, vpk, vvl):
    """Once the carrier is off: each hold's bleed as its slope over the run's last 0.5 us, where
    the fast release is long over, its fastest release, and each clamp beyond its reference."""
    t, vpk = measure._check_trace(t, vpk)
    _, vvl = measure._check_trace(t, vvl)
    if t[-1] - 0.5e-6 < CARRIER_OFF_S:
        raise ModelError("detector trace ends before the holds bleed")
    late = t >= t[-1] - 0.5e-6
    clamp = (t >= CLAMP_WINDOW[0]) & (t <= CLAMP_WINDOW[1])
    if np.count_nonzero(clamp) < 2:
        raise ModelError("detector trace does not span the clamp window")
    values = {
        "peak_release": steepest_fall(t, vpk, CARRIER_OFF_S),
        "peak_bleed": float(-np.polyfit(t[late], vpk[late], 1)[0]),
        "valley_release": steepest_fall(t, -vvl, CARRIER_OFF_S),
        "valley_bleed": float(np.polyfit(t[late], vvl[late], 1)[0]),
        "peak_clamp": float(np.max(vpk[clamp]) - REFP_V),
        "valley_clamp": float(REFN_V - np.min(vvl[clamp])),
    }
    if min(values["peak_bleed"], values["valley_bleed"]) < 1e3:
        raise ModelError("a hold bleeds less than 1 mV/us towards its reference")
    return values


def detector_turn(corner, folder, params):
    """Amplitude at which the detector's own loop settles with a steady carrier from the
    fixed-gain stage.

    A rising ramp reads the turn late, by 13 to 15 mV at the corners, so the loop starts 14 mV
    below that reading.
    """
    drive = 10 ** (-params["fixed_gain_db"] / 20)
    deck = corner.deck("model block run: detector loop", block_deck("detector_loop"),
                       vgacm=params["vga_common_mode"], drive=drive,
                       start=params["ramp_turn"] - 0.014)
    run_ngspice(deck, folder, "detector_loop")
    t, (vod, vc) = measure.read_wrdata(Path(folder) / "detector_loop.txt", 2)
    stop = t[-1]
    movement = measure.settled_movement(t, vc, 1 / CARRIER_HZ, stop - SETTLED_WINDOW_S, stop)
    if movement > SETTLED_VC_V:
        raise ModelError(f"detector loop not settled: VC moves {movement * 1e3:.2f} mV over the last 2 us")
    _, cycles = measure.cycle_amplitude(t, vod, 1 / CARRIER_HZ, stop - 1e-6, stop)
    return {"turn": float(np.mean(cycles)), "turn_vc_movement": movement}


def detector(corner, folder, common_mode):
    text = run_ngspice(corner.deck("model block run: detector", block_deck("detector"),
                                   cm=common_mode), folder, "detector")
    capacitance = assigned(text, "loop_capacitance")
    if not 1e-12 < capacitance < 100e-12:
        raise ModelError(f"loop capacitance {capacitance:.3g} F is not plausible")
    t, (vod, filtered, vpk, vvl) = measure.read_wrdata(Path(folder) / "detector.txt", 4)
    upward_turn = turn_amplitude(t, vod, filtered)

    # per-cycle amplitude on the upward ramp against the current in nA, 1 V a nA
    centres, amplitudes = measure.cycle_amplitude(t, vod, 1 / CARRIER_HZ, RAMP_UP[0], RAMP_TOP[1])
    rates = np.interp(centres, t, filtered) * 1e-9 / capacitance
    on_top = (centres >= RAMP_TOP[0]) & (centres <= RAMP_TOP[1])
    values = loop_rates(2 * (amplitudes - upward_turn), rates, rates[on_top])
    values.update(hold_rates(t, vpk, vvl))
    values.update(ramp_turn=upward_turn, loop_capacitance=capacitance)
    return values


# rectifier

def window_mean(t, v, window):
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ModelError("no sample in the averaging window")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def tp_line(amplitudes, tp_on, tp_off):
    """TP with the carrier on less off, against the amplitude: slope and the dead zone at which
    the straight line through the readings meets zero."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    delta = np.asarray(tp_on, dtype=float) - tp_off
    if amplitudes.size < 2 or np.any(amplitudes <= 0):
        raise ModelError("TP needs two positive amplitudes")
    slope, intercept = np.polyfit(amplitudes, delta, 1)
    if slope <= 0:
        raise ModelError("TP does not rise with the amplitude")
    return float(slope), float(-intercept / slope)


def rectifier(corner, folder):
    run_ngspice(corner.deck("model block run: rectifier", block_deck("rectifier")),
                folder, "rectifier")
    t, (vod, env, vth, tp) = measure.read_wrdata(Path(folder) / "rectifier.txt", 4)
    amplitudes = [window_mean(t, np.abs(vod), window) * math.pi / 2 for window in RECTIFIER_LEVELS]
    tp_on = [window_mean(t, tp, window) for window in RECTIFIER_LEVELS]
    tp_off = window_mean(t, tp, RECTIFIER_OFF)
    env_off = window_mean(t, env, RECTIFIER_OFF)
    env_on = window_mean(t, env, RECTIFIER_LEVELS[1])
    slope, dead = tp_line(amplitudes, tp_on, tp_off)
    return {"tp_off": tp_off, "tp_slope": slope, "tp_dead": dead,
            "tp_gain": (tp_on[1] - tp_off) / amplitudes[1],
            "env_off": env_off, "env_slope": (env_on - env_off) / amplitudes[1],
            "vth": window_mean(t, vth, RECTIFIER_LEVELS[1])}


def parameters(folder, corner=None):
    """Model parameters from block runs of the transistor blocks at the corner in the environment."""
    corner = corner or Corner()
    folder = Path(folder)
    params = {"vdd": corner.vdd, "refp": REFP_V, "refn": REFN_V}
    params.update(vga_law(corner, folder / "vga_law"))
    params.update(detector(corner, folder / "detector", params["common_mode"]))
    params.update(detector_turn(corner, folder / "detector_loop", params))
    params.update(rectifier(corner, folder / "rectifier"))
    return params


# the compiled model

MODEL_DECK = """* funask receiver model
.model rx funask_rx {parameters}
{carrier}
rsp sigp inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p
{trim}
nrx inp inn trim3 trim2 trim1 trim0 out vc pk vl env tp data rx
.ic v(vc)={vc_start:.6g} v(env)={env_off:.6g} v(tp)={tp_off:.6g}

.control
set num_threads=1
pre_osdi {osdi}
tran 1n {stop:.6g} 0 1n uic
wrdata model.txt v(out) v(vc) v(tp) v(data) v(env)
.endc
.end
"""


def model_deck(params, carrier, stop, vc_start, code=8, **overrides):
    if not OSDI.is_file():
        raise ModelError(f"{OSDI}: no such file (make model)")
    values = {key: params[key] for key in MODEL_PARAMETERS if key in params}
    values.update(overrides)
    text = " ".join(f"{key}={value:.8g}" for key, value in values.items())
    vdd = params["vdd"]
    if not 0 <= code <= 15:
        raise ModelError(f"trim code {code} outside 0 to 15")
    trim = "\n".join(f"vt{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
    return MODEL_DECK.format(parameters=text, carrier=carrier, trim=trim, vc_start=vc_start,
                             env_off=params["env_off"], tp_off=params["tp_off"], osdi=OSDI,
                             stop=stop)


def carrier_source(amplitude_expression):
    return (f"bsigp sigp 0 v=0.5*({amplitude_expression})*sin(2*pi*20e6*time)\n"
            f"bsign sign 0 v=-0.5*({amplitude_expression})*sin(2*pi*20e6*time)")


def target_amplitude(params, code=8, offset_v=0.0):
    return params["turn"] + (8 - code) * (params["refp"] - params["refn"]) / params.get(
        "trim_units", 114) + offset_v


def simulate(params, folder, vin, code=8, offset_v=0.0, tp_gain_scale=1.0, on_s=12e-6, off_s=4e-6):
    """Steady carrier of `vin` (differential peak) for `on_s`, then none for `off_s`.

    VC starts where the model's law puts the target, so the run shows arrival within its first
    microseconds.  Returns the output amplitude over the last 1 us with the carrier on, VC's
    movement over the 2 us before that, and TP averaged over the last 0.5 us on and off.
    """
    if vin <= 0:
        raise ModelError("input amplitude must be positive")
    target = target_amplitude(params, code, offset_v)
    vc_start = vc_for_gain(params, 20 * math.log10(target / vin))
    carrier = carrier_source(f"{vin:.6g}*(time < {on_s:.6g} ? 1 : 0)")
    deck = model_deck(params, carrier, on_s + off_s, vc_start, code, offset=offset_v,
                      tp_scale=tp_gain_scale)
    run_ngspice(deck, folder, "model")
    t, (out, vc, tp, data, env) = measure.read_wrdata(Path(folder) / "model.txt", 5)
    if t[-1] < 0.99 * (on_s + off_s):
        raise ModelError("model run stopped early")
    _, cycles = measure.cycle_amplitude(t, out, 1 / CARRIER_HZ, on_s - 1e-6, on_s)
    movement = measure.settled_movement(t, vc, 1 / CARRIER_HZ, on_s - SETTLED_WINDOW_S, on_s)
    return {
        "amplitude_v": float(np.mean(cycles)),
        "vc_v": window_mean(t, vc, (on_s - 0.5e-6, on_s)),
        "vc_movement_v": movement,
        "tp_on_v": window_mean(t, tp, (on_s - 0.5e-6, on_s)),
        "tp_off_v": window_mean(t, tp, (on_s + off_s - 0.5e-6, on_s + off_s)),
        "data_on_v": window_mean(t, data, (on_s - 0.5e-6, on_s)),
        "target_v": target,
    }


# the transistors

def receiver_amplitude(corner, folder, vin, vc_start):
    """Amplitude run of the receiver from the supply ramp, VC pre-charged; fails unless settled."""
    deck = corner.deck(f"model bench: receiver at {vin * 1e3:g} mV", block_deck("receiver"),
                       top=True, vin=vin, vcstart=vc_start)
    run_ngspice(deck, folder, "receiver")
    t, (vod,) = measure.read_wrdata(Path(folder) / "amplitude.txt", 1)
    t_hold, (vc,) = measure.read_wrdata(Path(folder) / "vc.txt", 1)
    stop = t[-1]
    movement = measure.settled_movement(t_hold, vc, 1 / CARRIER_HZ, stop - SETTLED_WINDOW_S, stop)
    if movement > SETTLED_VC_V:
        raise ModelError(f"receiver at {vin * 1e3:g} mV not settled: VC moves "
                         f"{movement * 1e3:.2f} mV over the last 2 us")
    _, cycles = measure.cycle_amplitude(t, vod, 1 / CARRIER_HZ, stop - 1e-6, stop)
    return {"amplitude_v": float(np.mean(cycles)), "vc_movement_v": movement, "stop_s": stop,
            "vc_v": float(vc[-1])}


def agreement_db(model_amplitudes, transistor_amplitudes):
    """Worst |20 log10(model / transistors)| over the inputs, and the input index that sets it."""
    model = np.asarray(model_amplitudes, dtype=float)
    transistors = np.asarray(transistor_amplitudes, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError("model and transistor amplitudes differ in count")
    if np.any(model <= 0) or np.any(transistors <= 0):
        raise ModelError("amplitude not positive")
    gaps = np.abs(20 * np.log10(model / transistors))
    worst = int(np.argmax(gaps))
    return float(gaps[worst]), worst


# the model bench

BENCH_INPUTS = (0.002, 0.02, 0.2)

# the transistor run starts with this much more gain than the model's law asks for, so the loop
# comes in from one side on its gain-down path
PRECHARGE_DB = 3.0


def emit(name, value, source):
    print(f"{name} = {value:.6g}")
    print(f"  ({name}: {source})")


def bench():
    corner = Corner()
    folder = corner.folder
    params = parameters(folder / "blocks", corner)
    print(f"model parameters at {corner.name}:")
    for key in sorted(params):
        print(f"  {key} {params[key]:.6g}")

    _, law = law_points(params)
    emit("gain_max_db", float(law.max()), "model law from the VGA block run, with the fixed-gain stage")
    emit("gain_min_db", float(law.min()), "model law from the VGA block run, with the fixed-gain stage")

    model_amplitudes, transistor_amplitudes = [], []
    for vin in BENCH_INPUTS:
        tag = f"vin_{vin * 1e3:g}mV"
        model = simulate(params, folder / f"model_{tag}", vin)
        if model["vc_movement_v"] > SETTLED_VC_V:
            raise ModelError(f"model at {vin * 1e3:g} mV not settled")
        gain = 20 * math.log10(model["target_v"] / vin) + PRECHARGE_DB
        transistors = receiver_amplitude(corner, folder / f"receiver_{tag}", vin,
                                         vc_for_gain(params, gain))
        print(f"at {vin * 1e3:g} mV: model {model['amplitude_v'] * 1e3:.2f} mV (VC {model['vc_v']:.3f} V), "
              f"transistors {transistors['amplitude_v'] * 1e3:.2f} mV (VC {transistors['vc_v']:.3f} V, "
              f"settled to {transistors['vc_movement_v'] * 1e3:.3f} mV by {transistors['stop_s'] * 1e6:.1f} us)")
        model_amplitudes.append(model["amplitude_v"])
        transistor_amplitudes.append(transistors["amplitude_v"])

    worst, index = agreement_db(model_amplitudes, transistor_amplitudes)
    emit("agree_db", worst, f"model against transistors, worst at {BENCH_INPUTS[index] * 1e3:g} mV")
    spent = os.times()
    print(f"CPU time {spent.user + spent.system + spent.children_user + spent.children_system:.1f} s "
          "with the ngspice runs")


# records outside CI

RELEASE_STEPS = ((0.2, 0.02), (0.02, 0.002))
RELEASE_SETTLE_S = 10e-6
RELEASE_RUN_S = 300e-6
SEARCH_INPUT_V = 0.02
SEARCH_OFFSETS_V = (-0.03, -0.02, -0.01, 0.0, 0.01, 0.02, 0.03)
RANGE_INPUTS_V = (0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3)


def release(params, folder, before, after):
    """A 20 dB downward step after settling: the time until DATA is high again and stays so, and
    until the amplitude is back within 1 dB of where the loop settled before the step."""
    target = target_amplitude(params)
    vc_start = vc_for_gain(params, 20 * math.log10(target / before))
    stop = RELEASE_SETTLE_S + RELEASE_RUN_S
    carrier = carrier_source(f"(time < {RELEASE_SETTLE_S:.6g} ? {before:.6g} : {after:.6g})")
    run_ngspice(model_deck(params, carrier, stop, vc_start), folder, "release")
    t, (out, vc, tp, data, env) = measure.read_wrdata(Path(folder) / "model.txt", 5)
    centres, cycles = measure.cycle_amplitude(t, out, 1 / CARRIER_HZ, RELEASE_SETTLE_S - 1e-6, t[-1])
    settled = float(np.mean(cycles[centres < RELEASE_SETTLE_S]))
    error = measure.to_db(cycles, settled)
    within = measure.settle_time(centres, error, RELEASE_SETTLE_S, 1.0)
    high = data > 0.5 * params["vdd"]
    after_step = t >= RELEASE_SETTLE_S
    if not high[-1]:
        raise ModelError("DATA still low at the end of the run")
    low = np.nonzero(after_step & ~high)[0]
    data_back = float(t[low[-1] + 1] - RELEASE_SETTLE_S) if low.size else 0.0
    return {"data_us": data_back * 1e6, "within_1db_us": within * 1e6}


def code_search(params, folder, offset_v, tp_target_v):
    """Every code at a 20 mV tone: the code whose TP reading (on less off) is nearest the TP
    level for target, and the amplitude it leaves."""
    readings = []
    for code in range(16):
        result = simulate(params, Path(folder) / f"code_{code}", SEARCH_INPUT_V, code=code,
                          offset_v=offset_v)
        readings.append((abs(result["tp_on_v"] - result["tp_off_v"] - tp_target_v), code, result))
    _, code, result = min(readings, key=lambda reading: reading[0])
    return code, result["amplitude_v"]


def records():
    corner = Corner()
    folder = corner.folder
    params = parameters(folder / "blocks", corner)
    lines = [f"model records at {corner.name}, written by python3 -m funask.model records"]

    for before, after in RELEASE_STEPS:
        name = f"release from {before * 1e3:g} to {after * 1e3:g} mV"
        try:
            values = release(params, folder / f"release_{before * 1e3:g}", before, after)
            lines.append(f"{name}: DATA correct again after {values['data_us']:.1f} us, "
                         f"within 1 dB after {values['within_1db_us']:.1f} us")
        except measure.MeasurementError as error:
            lines.append(f"{name}: failed, {error}")

    tp_target = params["tp_slope"] * (TARGET_V - params["tp_dead"])
    lines.append(f"code search at {SEARCH_INPUT_V * 1e3:g} mV, TP level for target {tp_target * 1e3:.1f} mV")
    for offset_v in SEARCH_OFFSETS_V:
        try:
            code, amplitude = code_search(params, folder / f"search_{offset_v * 1e3:+g}", offset_v, tp_target)
            lines.append(f"  offset {offset_v * 1e3:+.0f} mV: code {code:04b}, amplitude "
                         f"{amplitude * 1e3:.2f} mV ({(amplitude - TARGET_V) * 1e3:+.2f} mV)")
        except measure.MeasurementError as error:
            lines.append(f"  offset {offset_v * 1e3:+.0f} mV: failed, {error}")

    lines.append("amplitude over the input range, code 1000")
    for vin in RANGE_INPUTS_V:
        try:
            result = simulate(params, folder / f"range_{vin * 1e3:g}", vin)
            state = "settled" if result["vc_movement_v"] <= SETTLED_VC_V else "not settled"
            lines.append(f"  {vin * 1e3:g} mV: {result['amplitude_v'] * 1e3:.2f} mV "
                         f"({float(measure.to_db(result['amplitude_v'], TARGET_V)):+.2f} dB), "
                         f"VC {result['vc_v']:.3f} V, {state}")
        except measure.MeasurementError as error:
            lines.append(f"  {vin * 1e3:g} mV: failed, {error}")

    text = "\n".join(lines) + "\n"
    (folder / "model_records.txt").write_text(text)
    print(text, end="")
    failures = sum("failed" in line for line in lines)
    print(f"record_failures = {failures}")


def main(argv):
    commands = {"bench": bench, "records": records}
    if len(argv) != 2 or argv[1] not in commands:
        print(f"usage: python3 -m funask.model {{{','.join(commands)}}}", file=sys.stderr)
        return 2
    try:
        commands[argv[1]]()
    except measure.MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
