#!/usr/bin/env python3
# Lock transient plot

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="loop.dat of a loop bench run")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the run and says schematic or model")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()

    # Read the run
    t, (ref, div, vctrl) = measure.load(args.data, ["fref", "fdiv", "vctrl"])
    ref_edges = measure.crossings(t, ref, args.vdd / 2, "rise")
    div_edges = measure.crossings(t, div, args.vdd / 2, "rise")
    errors = measure.nearest_errors(ref_edges, div_edges) * 1e12

    # Draw vctrl and the PFD phase error
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(t * 1e9, vctrl * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    top.set_title(args.title, fontsize=9)
    bottom.plot(ref_edges * 1e9, errors, ".", markersize=3)
    bottom.set_ylabel("PFD phase error (ps)")
    bottom.set_xlabel("time (ns)")
    limit = max(20.0, float(np.percentile(np.abs(errors), 95)) * 1.2)
    bottom.set_ylim(-limit, limit)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot_lock: wrote {args.png}")


if __name__ == "__main__":
    main()
