"""The datasheet's read waveform and offset-against-code plots, from the runs of make datasheet-plots."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bitline_signal  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
# the readout deck reads a one in cycle 4 and a zero in cycle 7; its window file gives the first
READ_GAP_CYCLES = 3


def run_folder(runs, bench, corner):
    return runs / f"{bench}.{corner}" / "spec" / bench / corner


def read_waveforms(runs, out, label):
    folder = run_folder(runs, "readout", "tt")
    start, stop = (float(word) for word in (folder / "readout_window.txt").read_text().split())
    period = 2 * (stop - start)
    time, bl, blb, iso, _ = bitline_signal.read_wrdata(folder / "readout_one.txt", 4)

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
    for axis, (title, begin) in zip(axes, (("read of a one", start), ("read of a zero", start + READ_GAP_CYCLES * period))):
        picked = [index for index, at in enumerate(time) if begin - 0.5e-9 <= at <= begin + period / 2]
        times = [(time[index] - begin) * 1e9 for index in picked]
        axis.plot(times, [bl[index] for index in picked], label="bl")
        axis.plot(times, [blb[index] for index in picked], label="blb")
        axis.plot(times, [iso[index] for index in picked], color="0.6", linestyle="--", label="iso")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from clk rise (ns)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("V", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Read waveforms at tt, extracted sense core and bitcell column, other blocks schematic ({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def offset_against_code(runs, out, label):
    figure, axis = plt.subplots(figsize=(5.0, 3.2))
    for corner in CORNERS:
        rows = [line.split() for line in (run_folder(runs, "trim_sweep", corner) / "trim_sweep.txt").read_text().splitlines()
                if line and not line.startswith("#")]
        axis.plot([int(code) for code, _ in rows], [float(offset) for _, offset in rows], marker=".", label=corner)
    axis.set_xlabel("trim code (trim[4] high is negative)", fontsize=8)
    axis.set_ylabel("input offset (mV)", fontsize=8)
    axis.set_title(f"Offset against trim code, extracted sense core and bitcell column\n{label}", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=pathlib.Path, help="folder of the signoff sim runs")
    parser.add_argument("label", help="the run, as the plots name it")
    args = parser.parse_args()
    try:
        read_waveforms(args.runs, ROOT / "doc" / "read_waveforms.png", args.label)
        offset_against_code(args.runs, ROOT / "doc" / "trim_offset.png", args.label)
    except (OSError, ValueError, bitline_signal.MeasureError) as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
