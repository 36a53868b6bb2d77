#!/usr/bin/env python3
"""Datasheet curves of the line from its sign-off run: tap delay against code, and tap gain."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import line_ac  # noqa: E402
import plots  # noqa: E402
from plots import CODES, COLOURS, CORNERS  # noqa: E402
from wrdata import InputError  # noqa: E402

TAPS = (1, 2, 3, 4)
DPI = 110
# figures name their runs by command, never by the folder they were read from
SIGNOFF_RUN = "signoff run signoff/sopra_line.toml"


def read(run):
    """Each corner's tap figures at every code, from the line_ac bench's files."""
    missing = [str(run / "line_ac" / corner / f"line_code{code}.txt")
               for corner in CORNERS for code in CODES
               if not (run / "line_ac" / corner / f"line_code{code}.txt").is_file()]
    if missing:
        raise InputError("missing inputs (line_ac bench of the sign-off run):\n  " + "\n  ".join(missing))
    return {corner: [line_ac.taps(run / "line_ac" / corner / f"line_code{code}.txt")[2] for code in CODES]
            for corner in CORNERS}


def delay_against_code(figures, out):
    fig, axes = plt.subplots(1, 4, figsize=(8, 3.2), dpi=DPI, sharey=True)
    for corner, codes in figures.items():
        print(f"tap delay at 0.1 GHz (ps), {corner}")
        for tap, axis in zip(TAPS, axes):
            delays = [code[tap - 1]["gd_lf"] for code in codes]
            print(f"  tap {tap}   " + " ".join(f"{value:8.1f}" for value in delays))
            axis.plot(CODES, delays, color=COLOURS[corner], marker="o", markersize=2.5, linewidth=1,
                      label=corner)
    for tap, axis in zip(TAPS, axes):
        axis.set_title(f"tap {tap}", fontsize=8)
        axis.set_xlabel("code, every section", fontsize=8)
        axis.set_xticks(CODES)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("group delay at 0.1 GHz (ps)", fontsize=8)
    axes[0].legend(fontsize=5.5, loc="upper left")
    plots.stamp(fig, f"line_ac bench, extracted blocks and the line driver's schematic ({SIGNOFF_RUN})",
                script="doc/line_plots.py")
    fig.savefig(out / "line_delay_vs_code.png")
    plt.close(fig)


def tap_gains(figures, out):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=DPI)
    for corner, codes in figures.items():
        gains = [codes[4][tap - 1]["gain_lf"] for tap in TAPS]
        print(f"tap gain at 0.1 GHz, code 4 (dB), {corner}: " + " ".join(f"{value:7.2f}" for value in gains))
        axis.plot(TAPS, gains, color=COLOURS[corner], marker="o", markersize=3, linewidth=1, label=corner)
    axis.set_xlabel("tap", fontsize=8)
    axis.set_xticks(TAPS)
    axis.set_ylabel("gain at 0.1 GHz, code 4 (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=5.5)
    plots.stamp(fig, f"line_ac bench, extracted blocks and the line driver's schematic ({SIGNOFF_RUN})",
                script="doc/line_plots.py")
    fig.savefig(out / "line_tap_gain.png")
    plt.close(fig)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/sopra_line/spec", type=pathlib.Path,
                        help="spec folder of the line's sign-off run")
    parser.add_argument("--out", default="doc/figures", type=pathlib.Path)
    args = parser.parse_args()
    try:
        figures = read(args.run)
        args.out.mkdir(parents=True, exist_ok=True)
        delay_against_code(figures, args.out)
        tap_gains(figures, args.out)
    except InputError as error:
        sys.exit(f"line_plots.py: {error}")
