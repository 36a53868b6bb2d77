#!/usr/bin/env python3
"""Delay settling and the ready flag after wake-up (wakeup bench) and after a supply ramp (startup bench)."""

import argparse

import numpy as np

import wrdata
from wrdata import InputError

NS = 1e-9
TAIL = 50 * NS
DEAD = 0.1
SETTLED = 0.05
READY_FLOOR = 0.1
DRIFT = 0.01


def rising(time, signal):
    """Times at which signal crosses zero going up, interpolated between samples."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


class Record:
    """A wrdata table of time, vin, vout and ready, with the output crossings tracked against vin."""

    def __init__(self, path, freq):
        self.path = path
        self.time, self.vin, self.vout, self.ready = wrdata.read(path, "time", 4).T
        self.end = self.time[-1]
        period = 1 / freq
        if np.diff(self.time).max() > period / 10:
            raise InputError(f"{path}: time step over a tenth of the source period")

        # input cycles
        self.starts = rising(self.time, self.vin)
        if len(self.starts) < 3:
            raise InputError(f"{path}: fewer than three rising crossings of vin")
        spacing = np.median(np.diff(self.starts))
        if abs(spacing / period - 1) > 0.01:
            raise InputError(f"{path}: vin period is {spacing:.4g} s, not 1/{freq:.4g} Hz")
        cycles = len(self.starts) - 1

        # output amplitude in each input cycle
        bounds = np.searchsorted(self.time, self.starts)
        self.amplitude = np.array([np.ptp(self.vout[bounds[k]:bounds[k + 1] + 1]) / 2
                                   for k in range(cycles)])
        tail = self.starts[:-1] >= self.end - TAIL
        if not tail.any():
            raise InputError(f"{path}: no whole input cycle in the last 50 ns")
        # noise alone would pass for a live output, so a tail far under the source fails
        self.final_amplitude = final_amplitude = np.median(self.amplitude[tail])
        if final_amplitude < 0.01 * np.ptp(self.vin[self.time >= self.end - TAIL]) / 2:
            raise InputError(f"{path}: vout is dead at the end of the record")

        # output crossings, kept where the output is alive
        crossings = rising(self.time, self.vout)
        cycle = np.searchsorted(self.starts, crossings, side="right") - 1
        keep = (cycle >= 0) & (cycle < cycles)
        crossings, cycle = crossings[keep], cycle[keep]
        valid = self.amplitude[cycle] >= DEAD * final_amplitude
        self.crossings = crossings[valid]
        self.cycle = cycle[valid]
        self.delay = self.crossings - self.starts[self.cycle]

    def final_delay(self):
        """Median delay of the last 50 ns, refused while the delay still moves there.

        A sample whose servos have not settled when the record ends would otherwise be timed
        against a delay that is not its final one."""
        tail = self.crossings >= self.end - TAIL
        if not tail.any():
            raise InputError(f"{self.path}: no valid output crossing in the last 50 ns")
        final = np.median(self.delay[tail])
        if final <= 0:
            raise InputError(f"{self.path}: final delay is not positive")
        early = self.delay[tail & (self.crossings < self.end - TAIL / 2)]
        late = self.delay[self.crossings >= self.end - TAIL / 2]
        if not len(early) or not len(late):
            raise InputError(f"{self.path}: too few crossings in the last 50 ns")
        drift = abs(late.mean() - early.mean()) / final
        if drift > DRIFT:
            raise InputError(f"{self.path}: the delay still moves {100 * drift:.2g}% in the last 50 ns, "
                             "so the record ends before it settles")
        return final

    def mean_delay(self, start, stop):
        if stop > self.end:
            raise InputError(f"{self.path}: record ends before {stop / NS:g} ns")
        window = (self.crossings >= start) & (self.crossings <= stop)
        if not window.any():
            raise InputError(f"{self.path}: no valid output crossing from {start / NS:g} to {stop / NS:g} ns")
        return self.delay[window].mean()

    def ready_time(self, after):
        level = np.median(self.ready[self.time >= self.end - TAIL])
        if level < READY_FLOOR:
            raise InputError(f"{self.path}: ready never rises, it ends at {level:.3g} V")
        times = rising(self.time, self.ready - level / 2)
        times = times[times > after]
        if not len(times):
            raise InputError(f"{self.path}: ready does not rise after {after / NS:g} ns")
        return times[0]


def wakeup(run, wake, freq):
    record = Record(run / "wake.txt", freq)
    if not record.time[0] <= wake < record.end - TAIL:
        raise InputError(f"wake time {wake / NS:g} ns is not inside the record")

    final = record.final_delay()

    # excursions: a crossing out of the band, or a cycle with no valid crossing, timed at its end
    after = record.starts[record.cycle] >= wake
    outside = record.crossings[after & (np.abs(record.delay - final) > SETTLED * final)]
    live = np.zeros(len(record.starts) - 1, dtype=bool)
    live[record.cycle] = True
    empty = ~live & (record.starts[:-1] >= wake)
    outside = np.concatenate((outside, record.starts[1:][empty]))
    if not len(outside):
        raise InputError("delay is settled from the first cycle after wake, no wake-up seen")

    settle = (outside.max() - wake) / NS
    ready = (record.ready_time(wake) - wake) / NS
    return [
        ("t_wake_ns", settle),
        ("t_ready_ns", ready),
        ("ready_margin_ns", ready - settle),
        ("delay_final_ps", final * 1e12),
    ]


def startup(run, ramp_end, freq):
    record = Record(run / "startup.txt", freq)
    early = record.mean_delay(ramp_end + 300 * NS, ramp_end + 350 * NS)
    late = record.mean_delay(ramp_end + 550 * NS, ramp_end + 600 * NS)
    if late <= 0:
        raise InputError("settled delay is not positive")
    return [
        ("delay_err_pct", 100 * abs(early - late) / late),
        ("t_ready_ns", (record.ready_time(-np.inf) - ramp_end) / NS),
    ]


def measure(args):
    run = wrdata.run_dir(args)
    if args.bench == "wakeup":
        return wakeup(run, args.wake_ns * NS, args.freq)
    return startup(run, args.ramp_end_ns * NS, args.freq)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    benches = parser.add_subparsers(dest="bench", required=True)
    bench = benches.add_parser("wakeup", help="wake.txt")
    bench.add_argument("--wake-ns", type=float, required=True)
    bench.add_argument("--freq", type=float, required=True)
    wrdata.add_dir(bench, inner=True)
    bench = benches.add_parser("startup", help="startup.txt")
    bench.add_argument("--ramp-end-ns", type=float, required=True)
    bench.add_argument("--freq", type=float, required=True)
    wrdata.add_dir(bench, inner=True)
    args = parser.parse_args()
    wrdata.main(lambda: measure(args))
