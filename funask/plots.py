"""Datasheet plots from bench run folders."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

from funask import measure  # noqa: E402

SIZE = (7, 4)
DPI = 100
TARGET_MV = 200

# total gain that brings 2, 20 and 200 mV to the 200 mV target
NEEDED_GAIN_DB = {"2 mV": 40, "20 mV": 20, "200 mV": 0}

ASSIGNMENT = re.compile(r"^([A-Za-z_]\w*)\s+=\s+(\S+)")


def read_log_assignments(path):
    """Every `name = number` line of an ngspice log (meas results and echoes); the first wins."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        try:
            values.setdefault(match[1], float(match[2]))
        except ValueError:
            raise measure.MeasurementError(f"{path}: unreadable value in {line[:60]!r}") from None
    if not values:
        raise measure.MeasurementError(f"{path}: no figures")
    return values


def read_law(path):
    """The vga_law bench's sweep lines, `vc V gain_db G chain_db C ...`; returns VC and chain gain."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    vc, chain = [], []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        # the node listing of the transient run also has a line for the net vc
        if len(words) < 4 or words[0] != "vc" or words[2] != "gain_db":
            continue
        fields = dict(zip(words[::2], words[1::2]))
        try:
            vc.append(float(fields["vc"]))
            chain.append(float(fields["chain_db"]))
        except (KeyError, ValueError):
            raise measure.MeasurementError(f"{path}: unreadable sweep line {line[:60]!r}") from None
    if len(vc) < 2 or np.any(np.diff(vc) <= 0) or not np.all(np.isfinite(chain)):
        raise measure.MeasurementError(f"{path}: fewer than two sweep points, VC not rising or a gain "
                                       "that is not finite")
    return np.array(vc), np.array(chain)


def corner_of(folder):
    """The corner of a signoff run folder, such as typ_1p20V_27C_vin_0.002."""
    return re.sub(r"_(vin|amp)_[\d.]+$", "", Path(folder).name)


def ordered(folders):
    """Run folders in the corner order of the limits, typical first."""
    order = ["typ", "slow", "fast_1p32V_0C", "fast_1p32V_85C"]
    rank = {}
    for folder in folders:
        name = Path(folder).name
        rank[folder] = next((index for index, prefix in enumerate(order) if name.startswith(prefix)),
                            len(order))
    return sorted(folders, key=lambda folder: (rank[folder], Path(folder).name))


def finish(figure, output, title):
    figure.suptitle(f"{title} (funask/plots.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def gain_law(folders, output, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for folder in ordered(folders):
        vc, chain = read_law(Path(folder) / "run.log")
        axes.plot(vc, chain, label=corner_of(folder))
    for name, gain in NEEDED_GAIN_DB.items():
        axes.axhline(gain, color="grey", lw=0.5, ls=":")
        axes.annotate(f"needed at {name}", (1, gain), xycoords=("axes fraction", "data"),
                      xytext=(-2, 2), textcoords="offset points", ha="right", fontsize=7, color="grey")
    axes.set_xlabel("VC (V)")
    axes.set_ylabel("VGA and fixed stage gain at 20 MHz (dB)")
    axes.legend(fontsize=8)
    axes.grid(lw=0.3)
    finish(figure, output, f"Gain law, vga_law bench {label}")


def pattern(folders, output, label):
    """Input envelope, ENV against VTH, and DATA, one column a pattern run."""
    figure, axes = plt.subplots(3, len(folders), sharex=True, figsize=SIZE, squeeze=False)
    for column, folder in enumerate(folders):
        folder = Path(folder)
        match = re.search(r"_vin_([\d.]+)$", folder.name)
        if not match:
            raise measure.MeasurementError(f"{folder}: no input level in the run folder's name")
        vin = float(match[1])
        t, (data, envelope, _, env, vth) = measure.read_wrdata(folder / "pattern.txt", 5)
        t = t * 1e6
        axes[0, column].plot(t, envelope * vin * 1e3, lw=0.8)
        axes[0, column].set_title(f"{vin * 1e3:g} mV, {corner_of(folder)}", fontsize=8)
        axes[1, column].plot(t, env, lw=0.8, label="ENV")
        axes[1, column].plot(t, vth, lw=0.8, label="VTH")
        axes[2, column].plot(t, data, lw=0.8)
        axes[2, column].set_xlabel("time (us)", fontsize=8)
        axes[2, column].set_xlim(t[0], t[-1])
    axes[0, 0].set_ylabel("input (mV)", fontsize=8)
    axes[1, 0].set_ylabel("V", fontsize=8)
    axes[2, 0].set_ylabel("DATA (V)", fontsize=8)
    axes[1, 0].legend(fontsize=7, loc="upper left")
    for axis in axes.flat:
        axis.tick_params(labelsize=7)
    finish(figure, output, f"Pattern bench {label}")


def noise_spectrum(folders, output, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for folder in ordered(folders):
        frequency, (input_noise, _) = measure.read_wrdata(Path(folder) / "noise_spectrum.txt", 2)
        axes.loglog(frequency / 1e6, input_noise * 1e9, label=corner_of(folder))
    axes.axvline(20, color="grey", lw=0.5, ls=":")
    axes.axhline(10, color="grey", lw=0.5, ls=":")
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axes.xaxis.set_major_formatter(plain)
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_yticks([5, 6, 8, 10, 20, 30, 50])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.legend(fontsize=8)
    axes.grid(which="both", lw=0.3)
    finish(figure, output, f"Noise at maximum gain, noise bench {label}")


def test_point(folder):
    """TP with the carrier on less TP with it off, against the amplitude at the rectifier pins, mV."""
    values = read_log_assignments(Path(folder) / "run.log")
    try:
        off = values["tp_off"]
        points = [(values[f"pins_{name}"] * np.pi / 2, values[f"tp_{level}"] - off)
                  for name, level in (("low", "low"), ("mid", "on"), ("high", "high"))]
    except KeyError as missing:
        raise measure.MeasurementError(f"{folder}: no {missing} in the log") from None
    return [(amplitude * 1e3, level * 1e3) for amplitude, level in points]


def tp_level(folders, output, label):
    points = sorted(point for folder in folders for point in test_point(folder))
    amplitude, level = np.array(points).T
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(amplitude, level, "o-", ms=3)
    axes.axvline(TARGET_MV, color="grey", lw=0.5, ls=":")
    axes.set_xlabel("carrier amplitude at the rectifier inputs (mV differential peak)")
    axes.set_ylabel("TP on less TP off (mV)")
    axes.set_xlim(0, None)
    axes.set_ylim(0, None)
    axes.grid(lw=0.3)
    finish(figure, output, f"Test point level, rectifier_levels bench {label}")


def attack(folders, output, label):
    folder = Path(folders[0])
    times, error_db = np.loadtxt(folder / "attack_amplitude.txt", unpack=True)
    t, (vc, vpk, vvl) = measure.read_wrdata(folder / "holds.txt", 3)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.plot(times * 1e6, error_db, lw=0.8)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("amplitude (dB re 200 mV)", fontsize=8)
    top.set_ylim(-6, 8)
    bottom.plot(t * 1e6, vpk, label="VPK")
    bottom.plot(t * 1e6, vvl, label="VVL")
    bottom.plot(t * 1e6, vc, label="VC")
    for level in (0.8, 0.4):
        bottom.axhline(level, color="grey", lw=0.5)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V", fontsize=8)
    bottom.set_xlim(times[0] * 1e6, times[-1] * 1e6)
    bottom.legend(loc="upper left", fontsize=7)
    finish(figure, output, f"Attack bench {label}")


def startup(folders, output, label):
    """The first 6 us of an attack run, which starts from the supply ramp at 2 mV."""
    t, (vc, vpk, vvl) = measure.read_wrdata(Path(folders[0]) / "holds.txt", 3)
    early = t <= 6e-6
    figure, axes = plt.subplots(figsize=SIZE)
    for values, name in ((vpk, "VPK"), (vvl, "VVL"), (vc, "VC")):
        axes.plot(t[early] * 1e6, values[early], label=name)
    axes.set_xlabel("time from the start of the supply ramp (us)")
    axes.set_ylabel("V")
    axes.legend(loc="upper right", fontsize=8)
    finish(figure, output, f"Start-up at 2 mV, attack bench {label}")


PLOTS = {"attack": attack, "startup": startup, "gain_law": gain_law, "pattern": pattern,
         "noise": noise_spectrum, "tp_level": tp_level}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m funask.plots")
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("output", type=Path)
    parser.add_argument("folders", type=Path, nargs="+", help="run folders, such as spec/attack/typ_1p20V_27C")
    parser.add_argument("--label", default="")
    arguments = parser.parse_args()
    PLOTS[arguments.kind](arguments.folders, arguments.output, arguments.label)


if __name__ == "__main__":
    main()
