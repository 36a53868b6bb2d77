#!/usr/bin/env python3
"""Table of the wakeup bench's mismatch samples from their summaries (make wakeup-long)."""

import argparse
import sys
from pathlib import Path

from wakeup_bench import SUMMARY

COLUMNS = [("t_wake_ns", "{:.1f}"), ("delay_final_ps", "{:.2f}"), ("delay_ac_ps", "{:.2f}"),
           ("offset_mv", "{:.3f}")]


def read_summary(path):
    """The figures and the result line of one summary; a broken one is a failed sample."""
    if not path.is_file():
        return {}, "no summary, the run did not finish"
    figures, result = {}, None
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            return figures, f"unreadable summary line '{line}'"
        if name == "result":
            result = value
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            return figures, f"unreadable summary line '{line}'"
    return figures, result or "summary has no result line"


def table(folder, corner, samples):
    rows = ["| Sample | " + " | ".join(name for name, _ in COLUMNS) + " | Result |",
            "|---" * (len(COLUMNS) + 2) + "|"]
    complete = True
    for sample in range(1, samples + 1):
        figures, result = read_summary(folder / f"{corner}_sample_{sample}" / SUMMARY)
        complete &= result == "pass" or result.startswith("fail: ")
        cells = [form.format(figures[name]) if name in figures else "-" for name, form in COLUMNS]
        rows.append(f"| {sample} | " + " | ".join(cells) + f" | {result} |")
    return "\n".join(rows) + "\n", complete


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the bench's run folders, spec/wakeup of a signoff sim run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    text, complete = table(args.folder, args.corner, args.samples)
    args.out.write_text(text)
    print(text, end="")
    if not complete:
        print(f"{Path(sys.argv[0]).name}: a sample has no usable summary", file=sys.stderr)
        sys.exit(1)
