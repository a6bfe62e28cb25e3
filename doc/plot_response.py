"""Draws doc/response.png, doc/group_delay.png and doc/sixth_response.png from the ac runs that
`signoff run` leaves in build/.

Generated files: rerun after `signoff run signoff/hydrofilter.toml` and `signoff run
signoff/hydrofilter6.toml` and commit the PNGs.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/hydrofilter/spec/ac"
SIXTH_RUNS = ROOT / "build/signoff/hydrofilter6/spec/ac"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
TITLE = "hydrofilter, four blocks extracted, trimmed at each corner"


def read_corners(name, runs=RUNS):
    curves = {}
    for corner in CORNERS:
        path = runs / corner / name
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run signoff first")
        curves[corner] = np.loadtxt(path)
    return curves


def draw(curves, scale, limits, label, output, band=None, title=TITLE):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, data in curves.items():
        axes.semilogx(data[:, 0], scale * data[:, 1], label=corner)
    if band:
        axes.axvspan(*band, color="grey", alpha=0.15, linewidth=0)
    axes.set_xlim(*limits[0])
    axes.set_ylim(*limits[1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(label)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / output)


def main():
    try:
        response = read_corners("ac_response.txt")
        delay = read_corners("ac_group_delay.txt")
        sixth = read_corners("ac_response.txt", SIXTH_RUNS)
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    draw(response, 1.0, ((1e4, 1e8), (-90, 5)), "differential gain (dB)", "response.png", band=(4e6, 6e6))
    draw(delay, 1e9, ((1e4, 1e7), (0, 160)), "group delay (ns)", "group_delay.png", band=(1e5, 4e6))
    both = {"fourth order, tt": response["tt"]}
    both.update({f"sixth order, {corner}": data for corner, data in sixth.items()})
    draw(both, 1.0, ((1e5, 1e8), (-120, 5)), "differential gain (dB)", "sixth_response.png", band=(4e6, 6e6),
         title="fourth order (four blocks extracted) and sixth order (sections on schematics)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
