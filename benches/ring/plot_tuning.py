#!/usr/bin/env python3
"""Ring tuning curves"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot f against vctrl for every band from a ring tuning CSV.")
    parser.add_argument("table", type=Path, help="ring_tuning.csv written by the ring bench")
    parser.add_argument("--out", type=Path, help="PNG to write (default: beside the table)")
    parser.add_argument("--title", default="", help="title, for example the corner")
    arguments = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        sys.exit("plot_tuning: matplotlib is not installed, so no plot was made")

    # Group points by band
    points = tuning.read_table(arguments.table)
    curves = {}
    for band, vctrl, frequency in points:
        curves.setdefault(band, []).append((vctrl, frequency))
    print(f"plot_tuning: {len(points)} points in {len(curves)} bands", flush=True)

    # Draw every band and the output range
    figure, axes = pyplot.subplots(figsize=(5, 4), dpi=100)
    colours = pyplot.get_cmap("viridis")
    for band, curve in sorted(curves.items()):
        curve.sort()
        axes.plot([vctrl for vctrl, _ in curve], [frequency for _, frequency in curve],
                  marker=".", linewidth=0.8, color=colours(band / 31))
    for frequency in (3.2, 4.0, 4.8):
        axes.axhline(frequency, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title(arguments.title or arguments.table.parent.name, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    out = arguments.out or arguments.table.with_suffix(".png")
    figure.savefig(out)
    print(f"plot_tuning: wrote {out}")


if __name__ == "__main__":
    main()
