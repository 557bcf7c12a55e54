"""Lock transient of a loop run as a small PNG: feedback lag, TDC code and fine word for each reference cycle."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the lock folder of a loop run")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    folder = Path(arguments.run)
    waves = measure.read_wrdata(folder / "waves.txt")
    cycles = np.loadtxt(folder / "cycles.txt", ndmin=2)
    vdd = float(np.max(waves["v(vddd)"]))
    time_axis = waves["time"]
    clock = measure.crossings(time_axis, waves["v(clk)"], vdd / 2)
    clock = clock[clock > cycles[0, 0]]
    word = sum((measure.sample(time_axis, waves[f"v(word{bit})"], clock) > vdd / 2).astype(int) << bit for bit in range(7))

    figure, axes = plt.subplots(3, 1, figsize=(6, 5.2), sharex=True)
    axes[0].plot(cycles[:, 0] * 1e6, cycles[:, 1] * 1e12, ".-", markersize=3)
    axes[0].set_ylabel("fb lag (ps)")
    axes[1].step(cycles[:, 0] * 1e6, cycles[:, 2], where="post")
    axes[1].set_ylabel("TDC code")
    axes[1].set_yticks(range(0, 9, 2))
    axes[2].step(clock * 1e6, word, where="post")
    axes[2].set_ylabel("fine word")
    axes[2].set_xlabel("time (µs)")
    for axis in axes:
        axis.grid(alpha=0.3)
    if arguments.title:
        axes[0].set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
