"""Tables written by ngspice wrdata (wr_singlescale, wr_vecnames), and the figure printer."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
MIN_ROWS = 3


class InputError(Exception):
    pass


def read(path, first, columns):
    """Return the table in path as rows by columns, after checking every line of it."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    if not text.strip():
        raise InputError(f"{path}: empty")

    # ngspice ends every row with a line end, so a file without one was cut mid-row
    if not text.endswith("\n"):
        raise InputError(f"{path}: truncated, the last row has no line end")

    # header
    header, body = text.split("\n", 1)
    names = header.split()
    if len(names) != columns:
        raise InputError(f"{path}: header has {len(names)} columns, expected {columns}")
    if names[0] != first:
        raise InputError(f"{path}: first column is '{names[0]}', expected '{first}'")
    if any(NUMBER.fullmatch(name) for name in names):
        raise InputError(f"{path}: header holds numbers, the vector names are missing")

    # rows, matched as a whole because a pass per line is slow on long transients
    row = rf"[ \t]*{NUMBER.pattern}(?:[ \t]+{NUMBER.pattern}){{{columns - 1}}}[ \t]*\n"
    if not re.fullmatch(rf"(?:{row})*", body):
        for number, line in enumerate(body.splitlines(), start=2):
            fields = line.split()
            if len(fields) != columns:
                raise InputError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            for field in fields:
                if not NUMBER.fullmatch(field):
                    raise InputError(f"{path}:{number}: '{field}' is not a number")
        raise InputError(f"{path}: unreadable rows")
    data = np.array(body.split(), dtype=float).reshape(-1, columns)
    if len(data) < MIN_ROWS:
        raise InputError(f"{path}: {len(data)} rows, too few to measure")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: value out of floating-point range")
    if np.any(np.diff(data[:, 0]) < 0):
        raise InputError(f"{path}: {first} runs backwards")
    return data


def write(path, names, columns):
    """Write columns the way ngspice wrdata does, for test cases."""
    header = "".join(f" {name:<15}" for name in names) + "\n"
    table = np.column_stack(columns)
    row = "% .8e " * table.shape[1] + "\n"
    Path(path).write_text(header + row * len(table) % tuple(table.ravel()))


def add_dir(parser, inner=False):
    # a subcommand's --dir must not reset one given before the subcommand
    parser.add_argument("--dir", default=argparse.SUPPRESS if inner else None,
                        help="run folder (default: $SIGNOFF_DIR)")


def run_dir(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("no run folder: give --dir or set SIGNOFF_DIR")
    if not Path(folder).is_dir():
        raise InputError(f"{folder}: run folder missing")
    return Path(folder)


def main(measure):
    """Call measure(), print its (name, value) figures, or fail with nothing on stdout."""
    try:
        figures = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise InputError(f"{name} came out as {value}")
    except InputError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
