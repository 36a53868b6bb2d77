#!/usr/bin/env python3
"""Distribution of psrr and delay4 over many mismatch samples (make yield)."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import wrdata
from wrdata import InputError

# bench, figure, and the limits that each sample is counted against
FIGURES = [
    ("psrr", "psrr_min_db", [("under 30 dB (the row)", lambda v: v < 30),
                             ("under 36 dB (the aim)", lambda v: v < 36),
                             ("under 40 dB (stretch)", lambda v: v < 40)]),
    ("delay4", "gd_lf_ps", [("outside 170 to 230 ps", lambda v: not 170 <= v <= 230)]),
]


def figure(folder, name):
    """The one value that a run printed under name, from its logs; None if there is none."""
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)\s*$", re.MULTILINE)
    found = []
    for log in sorted(folder.glob("*.log")):
        found += pattern.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        return None
    try:
        value = float(found[0])
    except ValueError:
        return None
    return value if np.isfinite(value) else None


# the worst frequency of a psrr sample, counted in these bands
BANDS = [("1 to 3 MHz", 0, 3e6), ("3 to 30 MHz", 3e6, 30e6), ("30 to 100 MHz", 30e6, float("inf"))]


def worst_frequency(folder, least):
    """Frequency of the least rejection in a psrr sample's curve, or None where the curve is missing,
    garbled, or its least value is not the one that the bench printed."""
    try:
        rows = wrdata.read(folder / "psrr.txt", "frequency", 2)
    except InputError:
        return None
    worst = np.argmin(rows[:, 1])
    if abs(rows[worst, 1] - least) > 1e-3:
        return None
    return rows[worst, 0]


def summary(folder, bench, name, limits, corner, samples):
    values, missing, worst = [], [], []
    for sample in range(1, samples + 1):
        run = folder / bench / f"{corner}_sample_{sample}"
        value = figure(run, name)
        frequency = worst_frequency(run, value) if bench == "psrr" and value is not None else None
        if value is None or (bench == "psrr" and frequency is None):
            missing.append(sample)
            continue
        values.append(value)
        if bench == "psrr":
            worst.append((sample, value, frequency))
    row = {"bench": bench, "corner": corner, "figure": name, "runs": samples, "missing": missing,
           "worst": worst}
    if values:
        data = np.array(values)
        row.update(mean=data.mean(), sigma=data.std(ddof=1) if len(data) > 1 else 0.0,
                   least=data.min(), greatest=data.max())
        row["counts"] = [(label, int(sum(test(v) for v in data))) for label, test in limits]
    if worst:
        row["bands"] = [(label, sum(low <= frequency < high for _, _, frequency in worst))
                        for label, low, high in BANDS]
    return row


def render(rows):
    lines = ["| Bench | Corner | Figure | Samples | Mean | Sigma | Sigma/mean | Least | Greatest | Counts | Missing |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        missing = ", ".join(str(k) for k in row["missing"]) or "none"
        if "mean" not in row:
            lines.append(f"| {row['bench']} | {row['corner']} | {row['figure']} | {row['runs']} "
                         f"| - | - | - | - | - | - | {missing} |")
            continue
        counts = "; ".join(f"{count} {label}" for label, count in row["counts"])
        if "bands" in row:
            counts += "; least rejection at " + ", ".join(f"{label}: {count}" for label, count in row["bands"])
        lines.append(f"| {row['bench']} | {row['corner']} | {row['figure']} | {row['runs']} "
                     f"| {row['mean']:.3f} | {row['sigma']:.3f} | {100 * row['sigma'] / row['mean']:.2f}% "
                     f"| {row['least']:.3f} | {row['greatest']:.3f} | {counts} | {missing} |")
    return "\n".join(lines) + "\n"


def render_samples(rows):
    """Every psrr sample with its least rejection and the frequency of it, worst first."""
    lines = ["| Corner | Sample | psrr_min_db | At (MHz) |", "|---|---|---|---|"]
    for row in rows:
        for sample, value, frequency in sorted(row.get("worst", []), key=lambda item: item[1]):
            lines.append(f"| {row['corner']} | {sample} | {value:.3f} | {frequency / 1e6:.1f} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="spec/ of a signoff sim run of psrr and delay4")
    parser.add_argument("--corners", default="tt,ss_cold_rc_low")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    rows = [summary(args.folder, bench, name, limits, corner, args.samples)
            for corner in args.corners.split(",") for bench, name, limits in FIGURES]
    text = render(rows) + "\n" + render_samples(rows)
    args.out.write_text(text)
    print(text, end="")
    if any(row["missing"] for row in rows):
        print(f"{Path(sys.argv[0]).name}: some samples printed no figure, listed under Missing",
              file=sys.stderr)
        sys.exit(1)
