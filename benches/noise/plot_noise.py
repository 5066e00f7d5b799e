#!/usr/bin/env python3
"""Phase noise by source"""

import argparse
import csv
import sys
from pathlib import Path

LABELS = {"ring_free": "ring, free-running", "integer_ring": "ring in the loop", "integer_pump": "pump and bias",
          "integer_filter": "loop filter", "integer_total": "total, integer mode",
          "fractional_mash": "MASH, white estimate, N = 10.125",
          "fractional_total": "total with the white MASH, N = 10.125"}


def read_spectra(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        sys.exit(f"plot_noise: {path}: {error.strerror}")
    if not rows or "frequency_hz" not in rows[0]:
        sys.exit(f"plot_noise: {path} holds no spectra")
    try:
        return {name: [float(row[name]) for row in rows] for name in rows[0]}
    except (TypeError, ValueError):
        sys.exit(f"plot_noise: {path} holds a value that is not a number")


def main():
    parser = argparse.ArgumentParser(description="Plot the noise bench's phase noise by source.")
    parser.add_argument("spectra", type=Path, help="noise_spectrum.csv written by the noise bench")
    parser.add_argument("--out", type=Path, help="PNG to write (default: beside the table)")
    parser.add_argument("--title", required=True, help="title naming the corner and the run")
    arguments = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        sys.exit("plot_noise: matplotlib is not installed, so no plot was made")

    # Draw each source on a log axis
    spectra = read_spectra(arguments.spectra)
    frequency = [value / 1e6 for value in spectra["frequency_hz"]]
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=90)
    for name, label in LABELS.items():
        column = f"{name}_dbc_hz"
        if column not in spectra:
            sys.exit(f"plot_noise: {arguments.spectra} has no column {column}")
        style = {"linewidth": 1.6 if name.endswith("total") else 0.9,
                 "linestyle": "--" if name in ("ring_free", "fractional_mash", "fractional_total") else "-"}
        axes.semilogx(frequency, spectra[column], label=label, **style)
    print(f"plot_noise: {len(frequency)} offsets, {len(LABELS)} curves", flush=True)

    # Mark the integration band
    for edge in (0.01, 200):
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle=":")
    axes.set_ylim(-190, -60)
    axes.set_xlabel("offset (MHz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()

    out = arguments.out or arguments.spectra.with_suffix(".png")
    figure.savefig(out)
    print(f"plot_noise: wrote {out}")


if __name__ == "__main__":
    main()
