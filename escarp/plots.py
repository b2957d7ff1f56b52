"""Eye plots of a lane run: python3 -m escarp.plots RUN_FOLDER PLOT_FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from escarp.lane import DATA_SUMMERS, UI, lane_vectors  # noqa: E402
from escarp.waveform import read_wrdata, sample  # noqa: E402


def fold(axis, t, v, instants, scale, colour):
    offsets = np.linspace(-UI, UI, 121)
    for instant in instants:
        if instant - UI < t[0] or instant + UI > t[-1]:
            continue
        axis.plot(offsets / UI, scale * sample(t, v, instant + offsets), color=colour, linewidth=0.4, alpha=0.35)


def read_eye(run, wave, target):
    t = wave["time"]
    figure, axes = plt.subplots(2, 3, figsize=(9, 5), sharex=True)
    for axis, name in zip(axes.flat, DATA_SUMMERS):
        instants, _ = np.load(run / f"eye_{name}.npy")
        difference = wave[f"v(xrx.{name}_p)"] - wave[f"v(xrx.{name}_n)"]
        fold(axis, t, difference, instants, 1e3, "tab:blue")
        axis.axvline(0, color="k", linewidth=0.6)
        axis.axhline(0, color="k", linewidth=0.6)
        axis.set_title(f"summer {name}", fontsize=9)
        axis.set_ylabel("mV")
    for axis in axes[-1]:
        axis.set_xlabel("UI from the slicer clock edge")
    figure.suptitle(f"Read eye at the summer outputs, DFE applied (schematic, lane run at {run.name})", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def write_eye(run, wave, target):
    t = wave["time"]
    instants = np.load(run / "write_instants.npy")
    figure, axis = plt.subplots(figsize=(5, 3.5))
    fold(axis, t, wave["v(wfar)"], instants, 1e3, "tab:red")
    axis.axvline(0, color="k", linewidth=0.6)
    axis.set_xlabel("UI from the sampling instant")
    axis.set_ylabel("far-end pad, mV")
    axis.set_title(f"Write eye at the DRAM load, before the DFE (schematic, lane run at {run.name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m escarp.plots RUN_FOLDER PLOT_FOLDER")
    run, plots = Path(argv[0]), Path(argv[1])
    plots.mkdir(parents=True, exist_ok=True)
    wave = read_wrdata(run / "lane.txt", lane_vectors())
    read_eye(run, wave, plots / f"read_eye_{run.name}.png")
    write_eye(run, wave, plots / f"write_eye_{run.name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
