#!/usr/bin/env python3
"""Delay settling and the ready flag after wake-up (wakeup bench) and after a supply ramp (startup bench)."""

import argparse

import numpy as np

import wrdata
from wrdata import InputError

NS = 1e-9
PS = 1e-12
TAIL = 50 * NS
DEAD = 0.1
SETTLED = 0.05
READY_FLOOR = 0.1
DRIFT = 0.01

# The transient runs a 50 mV differential sine and the AC run is small-signal, so even a
# settled record reads a little longer. On 2 us records at the five corners and two seeds the
# difference was 0.21 to 0.51%, and the last microsecond still moved by up to 0.34%.
AGREE = 0.007

# Phase gives the delay only modulo a source period, so each cycle's delay is placed within
# half a period of this: the middle of the code-4 delay row (170 to 230 ps) unless the caller
# knows better.
CENTRE = 200 * PS


def rising(time, signal):
    """Times at which signal crosses zero going up, interpolated between samples."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integrals(time, signal, starts, stops, omega):
    """Integrals of signal * exp(-j omega t) and of signal from each start to its stop.

    The signal is taken as linear between its samples and each piece is integrated exactly,
    so a constant gives nothing at omega over a whole period, however the steps fall."""
    rate = -1j * omega
    turn = np.exp(rate * time)
    step = np.diff(time)
    moving = step > 0
    slope = np.where(moving, np.diff(signal) / np.where(moving, step, 1), 0)

    # one linear piece from time[i] to t
    def piece(i, t, value_end, turn_end):
        wave = (value_end * turn_end - signal[i] * turn[i]) / rate - slope[i] * (turn_end - turn[i]) / rate**2
        return wave, (t - time[i]) * (signal[i] + value_end) / 2

    last = len(time) - 1
    whole = np.arange(last)
    wave, level = piece(whole, time[1:], signal[1:], turn[1:])
    wave = np.concatenate(([0], np.cumsum(np.where(moving, wave, 0))))
    level = np.concatenate(([0], np.cumsum(level)))

    def at(t):
        i = np.clip(np.searchsorted(time, t, side="right") - 1, 0, last - 1)
        value = signal[i] + slope[i] * (t - time[i])
        part_wave, part_level = piece(i, t, value, np.exp(rate * t))
        return wave[i] + part_wave, level[i] + part_level

    start_wave, start_level = at(starts)
    stop_wave, stop_level = at(stops)
    return stop_wave - start_wave, stop_level - start_level


class Record:
    """A wrdata table of time, vin, vout and ready, read cycle by cycle at the source frequency.

    Each source period gives the phase delay of vout's fundamental against vin's, the
    fundamental's amplitude and vout's mean (the differential offset)."""

    def __init__(self, path, freq, centre=CENTRE):
        self.path = path
        self.time, self.vin, self.vout, self.ready = wrdata.read(path, "time", 4).T
        self.end = self.time[-1]
        self.period = period = 1 / freq
        if np.diff(self.time).max() > period / 10:
            raise InputError(f"{path}: time step over a tenth of the source period")

        # source cycles
        starts = rising(self.time, self.vin)
        if len(starts) < 3:
            raise InputError(f"{path}: fewer than three rising crossings of vin")
        spacing = np.median(np.diff(starts))
        if abs(spacing / period - 1) > 0.01:
            raise InputError(f"{path}: vin period is {spacing:.4g} s, not 1/{freq:.4g} Hz")
        self.starts = starts[starts + period <= self.end]
        self.stops = self.starts + period

        # fundamentals and means
        omega = 2 * np.pi * freq
        source, _ = integrals(self.time, self.vin, self.starts, self.stops, omega)
        output, level = integrals(self.time, self.vout, self.starts, self.stops, omega)
        self.amplitude = 2 * np.abs(output) / period
        self.offset = level / period
        delay = -np.angle(output / source) / omega
        self.delay = centre + (delay - centre + period / 2) % period - period / 2

        # a live output in the tail, against the source, since noise alone would pass for one
        self.tail = self.starts >= self.end - TAIL
        if not self.tail.any():
            raise InputError(f"{path}: no whole source cycle in the last 50 ns")
        self.final_amplitude = np.median(self.amplitude[self.tail])
        source_amplitude = np.median(2 * np.abs(source[self.tail]) / period)
        if self.final_amplitude < 0.01 * source_amplitude:
            raise InputError(f"{path}: vout is dead at the end of the record")
        self.live = self.amplitude >= DEAD * self.final_amplitude

    def final_delay(self):
        """Median delay of the last 50 ns, where every cycle must be live."""
        if not self.live[self.tail].all():
            raise InputError(f"{self.path}: vout drops out in the last 50 ns")
        return np.median(self.delay[self.tail])

    def final_offset(self):
        return self.offset[self.tail].mean()

    def check_drift(self):
        """Refuse a record whose delay still moves by more than 1% across its last 50 ns."""
        final = self.final_delay()
        early = self.delay[self.tail & (self.starts < self.end - TAIL / 2)]
        late = self.delay[self.tail & (self.starts >= self.end - TAIL / 2)]
        if not len(early) or not len(late):
            raise InputError(f"{self.path}: too few cycles in the last 50 ns")
        drift = abs(late.mean() - early.mean()) / final
        if drift > DRIFT:
            raise InputError(f"{self.path}: the delay still moves {100 * drift:.2g}% in the last 50 ns, "
                             "so the record ends before it settles")

    def mean_delay(self, start, stop):
        if stop > self.end:
            raise InputError(f"{self.path}: record ends before {stop / NS:g} ns")
        window = (self.starts >= start) & (self.stops <= stop)
        if not window.any():
            raise InputError(f"{self.path}: no whole source cycle from {start / NS:g} to {stop / NS:g} ns")
        if not self.live[window].all():
            raise InputError(f"{self.path}: vout is dead between {start / NS:g} and {stop / NS:g} ns")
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


def final_against_ac(record, ac):
    """The record's final delay, refused unless it agrees with the AC run's."""
    if ac <= 0:
        raise InputError(f"AC delay is {ac / PS:.4g} ps, not positive")
    record.check_drift()
    final = record.final_delay()
    apart = abs(final - ac) / ac
    if apart > AGREE:
        raise InputError(f"{record.path}: the record is not final, its last 50 ns read {final / PS:.2f} ps "
                         f"against {ac / PS:.2f} ps in the AC run ({100 * apart:.2f}% apart, at most "
                         f"{100 * AGREE:g}%)")
    return final


def wakeup(record, wake, ac):
    if not record.time[0] <= wake < record.end - TAIL:
        raise InputError(f"wake time {wake / NS:g} ns is not inside the record")
    final = final_against_ac(record, ac)

    # excursions: a dead cycle or one out of the band around the AC delay, timed at its end
    after = record.starts >= wake
    outside = ~record.live | (np.abs(record.delay - ac) > SETTLED * ac)
    times = record.stops[after & outside]
    if not len(times):
        raise InputError("delay is settled from the first cycle after wake, no wake-up seen")

    settle = (times.max() - wake) / NS
    ready = (record.ready_time(wake) - wake) / NS
    return [
        ("t_wake_ns", settle),
        ("t_ready_ns", ready),
        ("ready_margin_ns", ready - settle),
        ("delay_final_ps", final / PS),
        ("delay_ac_ps", ac / PS),
        ("offset_mv", record.final_offset() * 1e3),
    ]


def startup(record, ramp_end):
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
        ac = args.ac_ps * PS
        return wakeup(Record(run / "wake.txt", args.freq, centre=ac), args.wake_ns * NS, ac)
    return startup(Record(run / "startup.txt", args.freq), args.ramp_end_ns * NS)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    benches = parser.add_subparsers(dest="bench", required=True)
    bench = benches.add_parser("wakeup", help="wake.txt, against the AC run's phase delay")
    bench.add_argument("--wake-ns", type=float, required=True)
    bench.add_argument("--freq", type=float, required=True)
    bench.add_argument("--ac-ps", type=float, required=True)
    wrdata.add_dir(bench, inner=True)
    bench = benches.add_parser("startup", help="startup.txt")
    bench.add_argument("--ramp-end-ns", type=float, required=True)
    bench.add_argument("--freq", type=float, required=True)
    wrdata.add_dir(bench, inner=True)
    args = parser.parse_args()
    wrdata.main(lambda: measure(args))
