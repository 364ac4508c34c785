"""Plots of the column model's curves, written by the model bench at each corner."""

import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUN = f"make model-plots (signoff sim signoff/meabit.toml model at each corner), {datetime.date.today()}"
SOURCE = "Model; parameters from block runs, sense core and bitcell column extracted, other blocks schematic"


def curve(runs, corner):
    path = Path(runs) / corner / "spec" / "model" / corner / "model_curve.txt"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise SystemExit(f"plots: {path} is not a curve of four columns")
    return data


def figure(title):
    fig, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    axes.set_xscale("log")
    axes.grid(True, which="both", linewidth=0.3)
    fig.suptitle(title, fontsize=10)
    fig.text(0.5, 0.005, f"{SOURCE}\n{RUN}", ha="center", va="bottom", fontsize=7)
    return fig, axes


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: plots.py RUNS DOC CORNER...")
    runs, doc, corners = argv[1], Path(argv[2]), argv[3:]
    curves = {corner: curve(runs, corner) for corner in corners}

    fig, axes = figure("Meabit read fail probability against refresh interval")
    for corner, data in curves.items():
        axes.plot(data[:, 0], data[:, 3], label=corner)
    axes.set_xlabel("refresh interval (us)")
    axes.set_ylabel("log10 of the fail probability of a read")
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(doc / "model_fail_rate.png")

    fig, axes = figure("Meabit signal of a one against hold time")
    for corner, data in curves.items():
        axes.plot(data[:, 0], data[:, 2], label=corner)
    axes.axhline(48, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlabel("hold with wordline and bitline at 0 V (us)")
    axes.set_ylabel("bl - blb when iso falls (mV)")
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(doc / "model_signal_hold.png")


if __name__ == "__main__":
    main(sys.argv)
