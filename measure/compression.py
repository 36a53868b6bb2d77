#!/usr/bin/env python3
"""Input level for 1 dB of gain compression from the compression bench's sine records."""

import argparse
import math
import re

import numpy as np

import wrdata
from wrdata import InputError

FREQUENCY = 500e6
HARMONICS = 5
SOURCE_OHMS = 100
MAX_STEP = 20e-12
RECORD = re.compile(r"compression_(\d+)mv\.txt$")


def fit(time, values):
    """Mean and complex harmonic amplitudes by least squares over whole cycles."""
    columns = [np.ones_like(time)]
    for harmonic in range(1, HARMONICS + 1):
        phase = 2 * np.pi * harmonic * FREQUENCY * time
        columns += [np.cos(phase), np.sin(phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return solution[0], complex(solution[1], -solution[2])


def record(path, settle):
    # time, source, output, then the trim gates of every section
    columns = len(path.read_text().split("\n", 1)[0].split())
    if columns < 4:
        raise InputError(f"{path}: {columns} columns, expected time, emf, out and the trims")
    time, emf, out, *trims = wrdata.read(path, "time", columns).T
    if np.diff(time).max() > MAX_STEP:
        raise InputError(f"{path}: time step over 20 ps")

    # whole cycles after the settling, split in two halves for the drift
    period = 1 / FREQUENCY
    cycles = int((time[-1] - settle) / period) // 2 * 2
    if cycles < 4:
        raise InputError(f"{path}: fewer than 4 whole cycles after {settle * 1e9:g} ns")
    start = time[-1] - cycles * period
    middle = start + cycles // 2 * period
    window = time >= start
    _, source = fit(time[window], emf[window])
    _, output = fit(time[window], out[window])
    first, second = window & (time < middle), time >= middle
    offset_first, _ = fit(time[first], out[first])
    offset_second, _ = fit(time[second], out[second])

    # the trim gates' means over two cycles at the start of the record, of the window and at its end
    late = time >= time[-1] - 2 * period
    means = {}
    for name, begin in (("record", 0.0), ("window", start)):
        early = (time >= begin) & (time < begin + 2 * period)
        means[name] = [fit(time[late], trim[late])[0] - fit(time[early], trim[early])[0]
                       for trim in trims]
    return {
        "source": abs(source),
        "gain": abs(output) / abs(source),
        "output": abs(output),
        "offset_drift": abs(offset_second - offset_first),
        "trim_shift": max(abs(drift) for drift in means["record"]),
        "trim_drift": max(abs(drift) for drift in means["window"]),
    }


def crossing(levels, compression):
    """Level where compression first reaches -1 dB, interpolated in log level."""
    for k in range(1, len(levels)):
        if compression[k] <= -1 < compression[k - 1]:
            share = (-1 - compression[k - 1]) / (compression[k] - compression[k - 1])
            return math.exp(math.log(levels[k - 1]) + share * math.log(levels[k] / levels[k - 1]))
    raise InputError(f"no 1 dB compression up to {levels[-1] * 1e3:.0f} mV "
                     f"(gain change {compression[-1]:+.2f} dB)")


def measure(args):
    run = wrdata.run_dir(args)
    paths = sorted((int(RECORD.search(path.name).group(1)), path)
                   for path in run.glob("compression_*mv.txt") if RECORD.search(path.name))
    if len(paths) < 3:
        raise InputError(f"{run}: {len(paths)} compression records, expected at least 3")
    records = [record(path, args.settle_ns * 1e-9) for _, path in paths]
    for (millivolts, path), figures in zip(paths, records):
        if abs(figures["source"] * 1e3 / millivolts - 1) > 0.01:
            raise InputError(f"{path}: source amplitude {figures['source'] * 1e3:.1f} mV, "
                             f"expected {millivolts} mV")

    levels = [figures["source"] for figures in records]
    gain = [20 * math.log10(figures["gain"]) for figures in records]
    compression = [value - gain[0] for value in gain]
    (run / "compression.txt").write_text("".join(
        f"{level * 1e3:.1f} {value:.4f} {figures['output'] * 1e3:.2f} "
        f"{figures['offset_drift'] * 1e3:.4f} {figures['trim_shift'] * 1e3:.3f} "
        f"{figures['trim_drift'] * 1e3:.3f}\n"
        for level, value, figures in zip(levels, gain, records)))

    level = crossing(levels, compression)
    available = level**2 / (8 * SOURCE_OHMS)
    return [
        ("in_p1db_mvpk", level * 1e3),
        ("in_p1db_dbm", 10 * math.log10(available / 1e-3)),
        ("out_p1db_mvpk", level * 1e3 * 10 ** ((gain[0] - 1) / 20)),
        ("gain_small_db", gain[0]),
        ("offset_drift_mv", max(figures["offset_drift"] for figures in records) * 1e3),
        ("trim_shift_mv", max(figures["trim_shift"] for figures in records) * 1e3),
        ("trim_drift_mv", max(figures["trim_drift"] for figures in records) * 1e3),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    parser.add_argument("--settle-ns", type=float, default=4,
                        help="time left out at the start of each record (default: 4)")
    args = parser.parse_args()
    wrdata.main(lambda: measure(args))


if __name__ == "__main__":
    main()
