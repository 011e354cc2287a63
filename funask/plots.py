"""Datasheet plots from bench run folders (attack and start-up)."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from funask import measure  # noqa: E402


def attack(folder, output, label):
    times, error_db = np.loadtxt(folder / "attack_amplitude.txt", unpack=True)
    t, (vc, vpk, vvl) = measure.read_wrdata(folder / "holds.txt", 3)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(times * 1e6, error_db, lw=0.8)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("output amplitude (dB re 200 mV)")
    top.set_ylim(-6, 8)
    bottom.plot(t * 1e6, vpk, label="VPK")
    bottom.plot(t * 1e6, vvl, label="VVL")
    bottom.plot(t * 1e6, vc, label="VC")
    for level in (0.8, 0.4):
        bottom.axhline(level, color="grey", lw=0.5)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.set_xlim(times[0] * 1e6, times[-1] * 1e6)
    bottom.legend(loc="upper left", fontsize=8)
    figure.suptitle(f"Attack bench, {label} (funask/plots.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def startup(folder, output, label):
    """The first 6 us of an attack run, which starts from the supply ramp at 2 mV."""
    t, (vc, vpk, vvl) = measure.read_wrdata(folder / "holds.txt", 3)
    early = t <= 6e-6
    figure, axes = plt.subplots(figsize=(7, 3.5))
    for values, name in ((vpk, "VPK"), (vvl, "VVL"), (vc, "VC")):
        axes.plot(t[early] * 1e6, values[early], label=name)
    axes.set_xlabel("time from the start of the supply ramp (us)")
    axes.set_ylabel("V")
    axes.legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Start-up at 2 mV, {label} (funask/plots.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["attack", "startup"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", default="")
    arguments = parser.parse_args()
    {"attack": attack, "startup": startup}[arguments.kind](arguments.folder, arguments.output, arguments.label)


if __name__ == "__main__":
    main()
