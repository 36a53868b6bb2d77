#!/usr/bin/env python3
"""Tap delays, gains, flatness and code steps of the line from its AC runs."""

import argparse

import numpy as np

import group_delay
import model_fit
import wrdata
from wrdata import InputError

TAPS = range(1, 5)
SECTIONS = range(1, 5)
LOW = group_delay.BAND[0]


def taps(path):
    """Each tap's figures and its transfer, from one code's file of four transfers."""
    freq, transfers = model_fit.read_transfer(path, len(TAPS))
    figures = []
    for h in transfers:
        delay = group_delay.group_delay(freq, h)
        gain_db = 20 * np.log10(np.abs(h))
        delay_lf = np.interp(LOW, freq, delay)
        if delay_lf <= 0:
            raise InputError(f"{path}: a tap's group delay at {LOW:.3g} Hz is {delay_lf:.3g} s, not positive")
        figures.append({
            "gd_lf": delay_lf * 1e12,
            "gd_var": 100 * np.ptp(group_delay.in_band(freq, delay)) / delay_lf,
            "ripple": np.ptp(group_delay.in_band(freq, gain_db)),
            "gain_lf": np.interp(LOW, freq, gain_db),
        })
    return freq, transfers, figures


def stage_flatness(freq, transfers):
    """Peak-to-peak gain of each tap over the one before it, in the band."""
    return [np.ptp(group_delay.in_band(freq, 20 * np.log10(np.abs(later / earlier))))
            for earlier, later in zip(transfers, transfers[1:])]


def all_codes(run):
    per_code = {code: taps(run / f"line_code{code}.txt") for code in group_delay.CODES}
    tap_figures = {code: figures for code, (_, _, figures) in per_code.items()}
    code4 = tap_figures[4]

    # delay of tap k against k times tap 1's
    scale = [abs(code4[k - 1]["gd_lf"] / (k * code4[0]["gd_lf"]) - 1) * 100 for k in TAPS]
    gains = {code: [tap["gain_lf"] for tap in figures] for code, figures in tap_figures.items()}
    stages = [later - earlier for code in gains for earlier, later in zip(gains[code], gains[code][1:])]
    flatness = [value for freq, transfers, _ in per_code.values() for value in stage_flatness(freq, transfers)]
    tap4 = [figures[3] for figures in tap_figures.values()]

    figures = [(f"tap{k}_gd_lf_code4_ps", code4[k - 1]["gd_lf"]) for k in TAPS]
    figures += [
        ("tap_scale_err_pct", max(scale)),
        ("tap4_gd_var_code4_pct", code4[3]["gd_var"]),
        ("tap4_gd_var_worst_pct", max(tap["gd_var"] for tap in tap4)),
        ("tap4_ripple_worst_db", max(tap["ripple"] for tap in tap4)),
        ("tap_gain_spread_db", max(np.ptp(values) for values in gains.values())),
        ("stage_gain_worst_db", max(stages, key=abs)),
        ("stage_flat_worst_db", max(flatness)),
        ("tap1_ripple_worst_db", max(tapset[0]["ripple"] for tapset in tap_figures.values())),
    ]
    figures += [(f"tap{k}_gain_code4_db", code4[k - 1]["gain_lf"]) for k in TAPS]
    figures += [(f"tap{k}_gd_lf_code{code}_ps", tap_figures[code][k - 1]["gd_lf"])
                for code in group_delay.CODES if code != 4 for k in TAPS]
    return figures


def delay_near_low(path):
    """Group delay at 0.1 GHz from a narrow sweep around it."""
    freq, (h,) = narrow(path)
    return float(np.interp(LOW, freq, group_delay.group_delay(freq, h))) * 1e12


def narrow(path):
    data = wrdata.read(path, "frequency", 3)
    freq = data[:, 0]
    h = data[:, 1] + 1j * data[:, 2]
    if not freq[0] < LOW < freq[-1] or np.any(np.diff(freq) <= 0):
        raise InputError(f"{path}: sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not rise across {LOW:.3g} Hz")
    if np.any(h == 0):
        raise InputError(f"{path}: transfer ratio is zero, its phase is undefined")
    return freq, (h,)


def steps(run):
    figures = []
    smallest = []
    for section in SECTIONS:
        delays = [delay_near_low(run / f"steps_section{section}_code{code}.txt") for code in group_delay.CODES]
        step = min(np.diff(delays))
        smallest.append(step)
        figures.append((f"step_min_section{section}_ps", step))
    return [("step_min_ps", min(smallest))] + figures


def delay4(run):
    return [("tap4_gd_lf_ps", delay_near_low(run / "delay4_tap4.txt"))]


def measure(args):
    run = wrdata.run_dir(args)
    return {"ac": all_codes, "steps": steps, "delay4": delay4}[args.bench](run)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    benches = parser.add_subparsers(dest="bench", required=True)
    wrdata.add_dir(benches.add_parser("ac", help="line_code0.txt to line_code7.txt"), inner=True)
    wrdata.add_dir(benches.add_parser("steps", help="steps_section1_code0.txt to steps_section4_code7.txt"), inner=True)
    wrdata.add_dir(benches.add_parser("delay4", help="delay4_tap4.txt"), inner=True)
    args = parser.parse_args()
    wrdata.main(lambda: measure(args))
