#!/usr/bin/env python3
"""Pulse delay and fidelity by cross-correlating output with source (pulse and pulse_sweep benches)."""

import argparse

import numpy as np

import wrdata
from wrdata import InputError

CODES = (4, 0, 7)
GRID = 0.5e-12
MAX_LAG = 1e-9
MAX_STEP = 20e-12


def correlate(path):
    time, vin, vout = wrdata.read(path, "time", 3).T
    if time[-1] - time[0] < 2 * MAX_LAG:
        raise InputError(f"{path}: record shorter than 2 ns")
    if np.diff(time).max() > MAX_STEP:
        raise InputError(f"{path}: time step over 20 ps")

    # uniform grid, means removed
    grid = time[0] + GRID * np.arange(int((time[-1] - time[0]) / GRID) + 1)
    source = np.interp(grid, time, vin)
    output = np.interp(grid, time, vout)
    source -= source.mean()
    output -= output.mean()
    norm = np.sqrt(np.sum(source**2) * np.sum(output**2))
    if norm == 0:
        raise InputError(f"{path}: vin or vout is flat")

    # sum source(t) output(t + lag) for lags 0 to 1 ns, zero-padded so nothing wraps
    lags = round(MAX_LAG / GRID)
    size = 1 << (len(grid) + lags).bit_length()
    spectrum = np.conj(np.fft.rfft(source, size)) * np.fft.rfft(output, size)
    corr = np.fft.irfft(spectrum, size)[:lags + 1] / norm

    # peak of the signed correlation, so an inverted output never counts as a good one
    k = int(np.argmax(corr))
    if k == 0 or k == lags:
        raise InputError(f"{path}: correlation peaks at the edge of the 0 to 1 ns lags")
    before, peak, after = corr[k - 1:k + 2]
    shift = 0.5 * (before - after) / (before - 2 * peak + after)
    return (k + shift) * GRID, peak - 0.25 * (before - after) * shift


def measure(args):
    run = wrdata.run_dir(args)
    if args.codes is not None:
        return sweep(run, args.codes)
    delay, fidelity = {}, {}
    for code in CODES:
        delay[code], fidelity[code] = correlate(run / f"pulse_code{code}.txt")
    return [
        ("delay_ps", delay[4] * 1e12),
        ("fidelity", min(fidelity.values())),
        ("delay_code0_ps", delay[0] * 1e12),
        ("delay_code7_ps", delay[7] * 1e12),
        ("span", delay[7] / delay[0]),
        ("fidelity_code0", fidelity[0]),
        ("fidelity_code4", fidelity[4]),
        ("fidelity_code7", fidelity[7]),
    ]


def sweep(run, codes):
    figures = []
    for code in codes:
        delay, fidelity = correlate(run / f"pulse_code{code}.txt")
        figures += [(f"delay_code{code}_ps", delay * 1e12), (f"fidelity_code{code}", fidelity)]
    return figures


def code_list(text):
    codes = [int(code) for code in text.split(",")]
    if any(code not in range(8) for code in codes) or len(set(codes)) != len(codes):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of distinct codes 0 to 7")
    return codes


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    parser.add_argument("--codes", type=code_list,
                        help="codes of a sweep, such as 0,1,2 (default: the pulse bench's 4, 0 and 7)")
    args = parser.parse_args()
    wrdata.main(lambda: measure(args))
