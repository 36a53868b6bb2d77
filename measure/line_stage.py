#!/usr/bin/env python3
"""Stage gain, flatness and delay of one line stage (section, line driver, section)."""

import argparse

import numpy as np

import wrdata
from group_delay import BAND, CODES, group_delay, in_band, load
from wrdata import InputError


def taps(run, code):
    freq, tap1 = load(run / f"tap1_code{code}.txt")
    freq2, tap2 = load(run / f"tap2_code{code}.txt")
    if len(freq2) != len(freq) or np.any(freq2 != freq):
        raise InputError(f"code {code}: the two taps were swept at different frequencies")
    return freq, tap1, tap2


def at_band_start(freq, values):
    return float(np.interp(BAND[0], freq, values))


def measure(args):
    run = wrdata.run_dir(args)
    gain_lf, flat, ripple1, ripple2 = [], [], [], []
    for code in CODES:
        freq, tap1, tap2 = taps(run, code)
        stage_db = 20 * np.log10(np.abs(tap2 / tap1))
        gain_lf.append(at_band_start(freq, stage_db))
        flat.append(np.ptp(in_band(freq, stage_db)))
        ripple1.append(np.ptp(in_band(freq, 20 * np.log10(np.abs(tap1)))))
        ripple2.append(np.ptp(in_band(freq, 20 * np.log10(np.abs(tap2)))))
        if code == 4:
            delay1 = at_band_start(freq, group_delay(freq, tap1))
            delay2 = at_band_start(freq, group_delay(freq, tap2))

    # the driver's own delay: tap 2 less tap 1 is one section and the driver
    figures = [
        ("stage_gain_lf_db", gain_lf[4]),
        ("stage_gain_spread_db", max(abs(value) for value in gain_lf)),
        ("stage_flat_db", max(flat)),
        ("tap1_ripple_db", max(ripple1)),
        ("tap2_ripple_db", max(ripple2)),
        ("driver_delay_ps", 1e12 * (delay2 - 2 * delay1)),
    ]
    if args.codes:
        figures += [(f"stage_gain_lf_code{code}_db", gain_lf[code]) for code in CODES]
        figures += [(f"stage_flat_code{code}_db", flat[code]) for code in CODES]
        figures += [(f"tap1_ripple_code{code}_db", ripple1[code]) for code in CODES]
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    parser.add_argument("--codes", action="store_true", help="print the figures of every code")
    args = parser.parse_args()
    wrdata.main(lambda: measure(args))
