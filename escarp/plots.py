"""Plots of the slice: python3 -m escarp.plots lane RUN_FOLDER PLOT_FOLDER, or channel PLOT_FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from escarp import sparams, spice  # noqa: E402
from escarp.lane import DATA_SUMMERS, UI, joined, records  # noqa: E402
from escarp.waveform import sample  # noqa: E402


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
        axis.set_xlabel("UI from the slicer's decision instant")
    figure.suptitle(f"Read eye at the summer outputs, DFE applied (schematic, lane run at {run.name})", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=64)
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
    figure.savefig(target, dpi=64)
    plt.close(figure)


def bathtub(phases, corner, target):
    """Each phase's eye against its sampling-delay code: the model's at every code, coloured by its
    coarse code, and the lane's at the trained code in each view."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (phase, (rows, trained, at, lane_eyes)) in zip(axes, phases.items()):
        rows = np.array(rows)
        axis.scatter(rows[:, 2], rows[:, 3], s=3, c=rows[:, 0], cmap="viridis")
        for (view, eye), marker in zip(lane_eyes.items(), ("s", "o")):
            axis.plot([at], [eye], marker, color="tab:red", fillstyle="none", label=f"lane, {view} loads")
        axis.axhline(0, color="k", linewidth=0.6)
        # closed eyes run to several hundred millivolts below zero and would flatten the open ones
        axis.set_ylim(-100, 1.15 * max(rows[:, 3].max(), *lane_eyes.values()))
        axis.set_title(f"{phase} phase, trained code {trained[0]}/{trained[1]}", fontsize=9)
        axis.set_xlabel("sampling delay of the code, ps")
    axes[0].set_ylabel("smallest eye at the summers, mV")
    axes[-1].legend(fontsize=7)
    figure.suptitle(f"Eye against the sampling-delay code at {corner}: model (pad eye times its gain, a dot a code) "
                    "and lane (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=64)
    plt.close(figure)


def channel_loss(target):
    folder = Path(spice.ROOT / "build" / "channel_ac")
    spice.run(sparams.bench_deck(spice.ROOT / "benches" / "channel_ac.sp"), folder, "channel_ac")
    frequency, transfer = sparams.s21(folder / "channel_ac.txt")
    loss = -20 * np.log10(np.abs(transfer))
    figure, axis = plt.subplots(figsize=(5, 3.5))
    axis.plot(frequency / 1e9, loss, color="tab:green")
    at = float(np.interp(4e9, frequency, loss))
    axis.plot([4], [at], "ko")
    axis.annotate(f"{at:.2f} dB at 4 GHz", (4, at), textcoords="offset points", xytext=(8, -12), fontsize=8)
    axis.set_xlim(0, 20)
    axis.set_xlabel("GHz")
    axis.set_ylabel("insertion loss, dB")
    axis.set_title("Victim line with 200 fF pads, 48 ohm ports (channel_ac bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=64)
    plt.close(figure)


def main(argv):
    if len(argv) == 3 and argv[0] == "lane":
        run, plots = Path(argv[1]), Path(argv[2])
        plots.mkdir(parents=True, exist_ok=True)
        write, reads = records(run)
        read_eye(run, joined(reads)[0], plots / f"read_eye_{run.name}.png")
        write_eye(run, write, plots / f"write_eye_{run.name}.png")
        return 0
    if len(argv) == 2 and argv[0] == "channel":
        plots = Path(argv[1])
        plots.mkdir(parents=True, exist_ok=True)
        channel_loss(plots / "channel_loss.png")
        return 0
    raise SystemExit("usage: python3 -m escarp.plots lane RUN_FOLDER PLOT_FOLDER | channel PLOT_FOLDER")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
