"""Draws doc/response.png from the ac runs that `signoff run` leaves in build/.

Generated file: rerun after `signoff run signoff/hydrofilter.toml` and commit the PNG.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/hydrofilter/spec/ac"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]


def main():
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        path = RUNS / corner / "ac_response.txt"
        if not path.is_file():
            print(f"error: {path} is missing; run signoff first", file=sys.stderr)
            return 1
        data = np.loadtxt(path)
        axes.semilogx(data[:, 0], data[:, 1], label=corner)
    axes.axvspan(4e6, 6e6, color="grey", alpha=0.15, linewidth=0)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("hydrofilter, schematic, trimmed at each corner")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
