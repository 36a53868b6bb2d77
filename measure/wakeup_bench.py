#!/usr/bin/env python3
"""Wakeup bench of the macro or the line: the wake-up transient, its final delay proven against an AC run at the enabled operating point."""

import argparse
import os
import re
from pathlib import Path

import numpy as np

import wake
import wrdata
from spice_run import SPICE_INIT, spice, with_settings
from wrdata import NUMBER, InputError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SEQUENCER = BENCHES / "lib" / "seq.sp"
FREQ = 1e9
LINE_FREQ = 0.5e9
WAKE = 50 * wake.NS
SUMMARY = "wakeup_summary.txt"

# A second operating point of the servo would sit far from the transient's end. The common
# part of the trim gates (their mean) follows the fast loop and ends within about 1.5 mV of
# the AC run. Their difference follows the slow loop, which is still moving at 600 ns on a
# mismatch sample, and is printed but not held, since the delay check already shows whether
# the record is final.
TRIM_AGREE = 10e-3


def deck(name, run, header, netlist, variables=()):
    """Write a bench deck behind the sign-off header and netlist, and return its path."""
    title, body = (BENCHES / f"{name}.sp").read_text().split("\n", 1)

    # The sign-off tool fills in $ROOT only in decks that it runs itself, so the sequencer's
    # image path is filled in here, in a copy of its include.
    include = f".include {SEQUENCER.relative_to(ROOT)}\n"
    if include in body:
        copy = run / "seq_run.sp"
        copy.write_text(SEQUENCER.read_text().replace("$ROOT", str(ROOT)))
        body = body.replace(include, f".include {copy}\n")

    body = with_settings(name, body, variables)
    path = run / f"{name}_run.sp"
    path.write_text("\n".join([title, f".include {header}", f".include {netlist}"]) + "\n" + body + ".end\n")
    return path


def numbers(text, tag, names):
    """The values on the one log line 'tag name1 value1 name2 value2 ...'."""
    pattern = rf"^{tag}" + "".join(rf" {name} (\S+)" for name in names) + r"\s*$"
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise InputError(f"'{tag}' line found {len(found)} times in the log, expected once")
    values = found[0] if isinstance(found[0], tuple) else (found[0],)
    for name, value in zip(names, values):
        if not NUMBER.fullmatch(value):
            raise InputError(f"'{tag}': {name} is '{value}', not a number")
    return dict(zip(names, map(float, values)))


def ac_delay(text, unwrapped=False, freq=FREQ):
    """Phase delay at the source frequency from the AC run's log.

    The macro's delay is placed as the record's cycles are, near wake.CENTRE. The line lags by
    more than a period, so its deck follows the phase up from a low frequency and prints it."""
    line = numbers(text, "wake_ac", ["freq", "h_re", "h_im"])
    if abs(line["freq"] / freq - 1) > 1e-6:
        raise InputError(f"AC run is at {line['freq']:.6g} Hz, not {freq:.6g} Hz")
    response = complex(line["h_re"], line["h_im"])
    if response == 0:
        raise InputError("AC run gives no output at the source frequency")
    period = 1 / freq
    delay = -np.angle(response) / (2 * np.pi * freq)
    if unwrapped:
        phase = numbers(text, "wake_ac_phase", ["phase"])["phase"]
        followed = -phase / (2 * np.pi * freq)
        if abs((followed - delay + period / 2) % period - period / 2) > 1e-3 * period:
            raise InputError("AC run: the followed phase does not end at the response's own phase")
        return followed
    return wake.CENTRE + (delay - wake.CENTRE + period / 2) % period - period / 2


def trim_gates(text, tag):
    line = numbers(text, tag, ["trim_p", "trim_n"])
    return {"p": line["trim_p"], "n": line["trim_n"]}


def trim_difference(transient, ac):
    """How far the trim gates' common part and their difference end from the AC run's."""
    common = (transient["p"] + transient["n"] - ac["p"] - ac["n"]) / 2
    difference = (transient["p"] - transient["n"]) - (ac["p"] - ac["n"])
    return abs(common), abs(difference)


# decks, source frequency and the tags of their trim-gate lines, one a section
# The line runs at half the macro's frequency with twice its time step, which halves the
# simulation of four sections and keeps the same number of points a cycle.
MACRO = ("wakeup", "wakeup_ac", FREQ, [("wake_end", "wake_ac_op")])
LINE = ("line_wakeup", "line_wakeup_ac", LINE_FREQ,
        [(f"wake_end_section{k}", f"wake_ac_op_section{k}") for k in range(1, 5)])


def simulate(run, header, netlist, record_ns, summary, line=False):
    transient_deck, ac_deck, freq, tags = LINE if line else MACRO
    ac_log = spice(deck(ac_deck, run, header, netlist), run)
    ac = ac_delay(ac_log, unwrapped=line, freq=freq)
    summary["delay_ac_ps"] = ac / wake.PS

    transient_log = spice(deck(transient_deck, run, header, netlist, [("record_ns", record_ns)]), run)
    worst = (0, 0)
    gates = []
    for number, (end_tag, ac_tag) in enumerate(tags, start=1):
        trim_end = trim_gates(transient_log, end_tag)
        trim_ac = trim_gates(ac_log, ac_tag)
        prefix = f"section{number}_" if line else ""
        for half in "pn":
            summary[f"{prefix}trim_{half}_end_v"] = trim_end[half]
            summary[f"{prefix}trim_{half}_ac_v"] = trim_ac[half]
        common, difference = trim_difference(trim_end, trim_ac)
        summary[f"{prefix}trim_common_mv"] = common * 1e3
        summary[f"{prefix}trim_diff_mv"] = difference * 1e3
        worst = max(worst, (common, difference))
        gates.append(f"{prefix}trim gates {trim_end['p']:.4f} and {trim_end['n']:.4f} V at the end, "
                     f"{trim_ac['p']:.4f} and {trim_ac['n']:.4f} V in the AC run")
    gates = "; ".join(gates)
    common, difference = worst

    record = wake.Record(run / "wake.txt", freq, centre=ac)
    if record.end < record_ns * wake.NS * (1 - 1e-9):
        raise InputError(f"wake.txt ends at {record.end / wake.NS:g} ns, not {record_ns:g} ns")
    summary["delay_final_ps"] = record.final_delay() / wake.PS
    summary["offset_mv"] = record.final_offset() * 1e3

    try:
        figures = wake.wakeup(record, WAKE, ac)
    except InputError as error:
        raise InputError(f"{error}; {gates}") from None
    summary.update(figures)
    if common > TRIM_AGREE:
        raise InputError(f"the AC run's operating point is not the transient's end: the trim gates' common "
                         f"part differs by {common * 1e3:.1f} mV, more than {TRIM_AGREE * 1e3:g} mV ({gates})")

    kept = [name for name in summary if "trim_" in name]
    figures += [(name, summary[name]) for name in kept]
    return figures


def measure(run, record_ns, line=False):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise InputError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    (run / ".spiceinit").write_text(SPICE_INIT.format(root=ROOT))

    # what was measured goes to the summary even when the bench fails, for make wakeup-long
    summary = {}
    result = "fail: interrupted"
    try:
        figures = simulate(run, header, netlist, record_ns, summary, line)
        result = "pass"
        return figures
    except Exception as error:
        result = f"fail: {error}"
        raise
    finally:
        lines = [f"{name} = {value:.6g}" for name, value in summary.items()]
        (run / SUMMARY).write_text("\n".join(lines + [f"result = {result}"]) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    parser.add_argument("--record-ns", type=float, required=True)
    parser.add_argument("--line", action="store_true", help="the line's decks, read at tap 4")
    args = parser.parse_args()
    wrdata.main(lambda: measure(wrdata.run_dir(args), args.record_ns, args.line))
