"""Phase noise at 600 MHz by source, from the jitter budget's output, as a small PNG."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CURVES = [("dco_free", "oscillator, free running", ":", "0.5"), ("dco", "oscillator in the loop", "-", "C0"),
          ("tdc", "TDC quantisation", "-", "C1"), ("reference", "reference", "-", "C2"),
          ("divider", "dividers and buffers", "-", "C4"), ("total", "total", "-", "k")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("budget", help="budget.json written by model/budget.py")
    parser.add_argument("output")
    arguments = parser.parse_args()
    path = Path(arguments.budget)
    if not path.is_file():
        print(f"error: no budget file {path}", file=sys.stderr)
        return 1
    result = json.loads(path.read_text())
    spectra = result.get("spectra", {})
    missing = [name for name, *_ in CURVES if name not in spectra] + [name for name in ("offset_hz",) if name not in spectra]
    if missing:
        print(f"error: the budget file has no spectrum for {', '.join(missing)}", file=sys.stderr)
        return 1
    offsets = np.asarray(spectra["offset_hz"], float)
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for name, label, style, colour in CURVES:
        axes.semilogx(offsets, spectra[name], style, color=colour, linewidth=1.6 if name == "total" else 1.1, label=label)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset from 600 MHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"{result.get('corner', '')} corner, schematic estimate, {result['jitter_ps']:.2f} ps rms "
                   "from 10 kHz to 20 MHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
