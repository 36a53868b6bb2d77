#!/usr/bin/env python3
"""Group delay, its flatness and the gain ripple from the AC runs of the ac and delay4 benches."""

import argparse

import numpy as np

import wrdata
from wrdata import InputError

CODES = range(8)
BAND = (0.1e9, 1.5e9)
COVER = (0.05e9, 1.6e9)
PER_DECADE = 10


def load(path):
    data = wrdata.read(path, "frequency", 3)
    freq = data[:, 0]
    h = data[:, 1] + 1j * data[:, 2]
    check(path, freq, h)
    return freq, h


def check(path, freq, h):
    """Refuse a sweep that is too short or too coarse to give a group delay."""
    if np.any(np.diff(freq) <= 0):
        raise InputError(f"{path}: frequency does not rise at every point")

    # sweep coverage
    if freq[0] > COVER[0] or freq[-1] < COVER[1]:
        raise InputError(f"{path}: sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover "
                         f"{COVER[0]:.3g} to {COVER[1]:.3g} Hz")
    low = np.searchsorted(freq, COVER[0], side="right") - 1
    high = np.searchsorted(freq, COVER[1])
    steps = np.diff(np.log10(freq[low:high + 1]))
    if steps.max() > 1.0001 / PER_DECADE:
        raise InputError(f"{path}: fewer than {PER_DECADE} points per decade in the band")
    if np.any(h == 0):
        raise InputError(f"{path}: transfer ratio is zero, its phase is undefined")

    # unwrap can only be trusted while the phase moves well under pi between points
    if np.abs(np.diff(np.unwrap(np.angle(h[low:high + 1])))).max() > np.pi / 2:
        raise InputError(f"{path}: phase moves more than 90 degrees between points")


def group_delay(freq, h):
    return -np.gradient(np.unwrap(np.angle(h)), 2 * np.pi * freq)


def in_band(freq, values):
    inside = (freq > BAND[0]) & (freq < BAND[1])
    ends = np.interp(BAND, freq, values)
    return np.concatenate(([ends[0]], values[inside], [ends[1]]))


def section(path):
    freq, h = load(path)
    delay = group_delay(freq, h)
    gain_db = 20 * np.log10(np.abs(h))
    delay_lf = np.interp(BAND[0], freq, delay)
    if delay_lf <= 0:
        raise InputError(f"{path}: group delay at {BAND[0]:.3g} Hz is {delay_lf:.3g} s, not positive")
    return {
        "gd_lf": delay_lf * 1e12,
        "gd_var": 100 * np.ptp(in_band(freq, delay)) / delay_lf,
        "ripple": np.ptp(in_band(freq, gain_db)),
        "gain_lf": np.interp(BAND[0], freq, gain_db),
    }


def all_codes(run):
    codes = [section(run / f"ac_code{code}.txt") for code in CODES]
    delays = [code["gd_lf"] for code in codes]
    figures = [
        ("gd_lf_code4_ps", codes[4]["gd_lf"]),
        ("gd_var_code4_pct", codes[4]["gd_var"]),
        ("gd_var_worst_pct", max(code["gd_var"] for code in codes)),
        ("ripple_worst_db", max(code["ripple"] for code in codes)),
        ("step_min_ps", min(np.diff(delays))),
        ("span", delays[7] / delays[0]),
    ]

    # per-code lines, code 4 being printed above already
    others = [code for code in CODES if code != 4]
    figures += [(f"gd_lf_code{code}_ps", delays[code]) for code in others]
    figures += [(f"gd_var_code{code}_pct", codes[code]["gd_var"]) for code in others]
    figures.append(("gain_lf_code4_db", codes[4]["gain_lf"]))
    return figures


def code4(run):
    return [("gd_lf_ps", section(run / "ac_code4.txt")["gd_lf"])]


def measure(args):
    run = wrdata.run_dir(args)
    return all_codes(run) if args.bench == "ac" else code4(run)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    benches = parser.add_subparsers(dest="bench", required=True)
    wrdata.add_dir(benches.add_parser("ac", help="ac_code0.txt to ac_code7.txt"), inner=True)
    wrdata.add_dir(benches.add_parser("delay4", help="ac_code4.txt"), inner=True)
    args = parser.parse_args()
    wrdata.main(lambda: measure(args))
