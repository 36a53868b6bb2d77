#!/usr/bin/env python3
"""Noise figure and its main contributors from the noise bench's per-device output noise."""

import argparse
import re
from pathlib import Path

import numpy as np

import wrdata
from wrdata import InputError

TABLE = "noise_contributions.txt"
POINTS_GHZ = (0.1, 0.5, 1.5)
SHARE_GHZ = 0.5
LISTED = 6
SOURCE = ("xdrv.rsource_p", "xdrv.rsource_n")

# bench level and the macro's own instances
BENCH_GROUPS = {"xdrv": "source", "xref": "reference_feed"}
MACRO_BLOCKS = {"xcore": "apf_pair", "xservo": "servo",
                "xbuffer_p": "out_buffer", "xbuffer_n": "out_buffer"}
LINE_STAGE = re.compile(r"^x(section|driver)(\d)$")

# part generators of one device, listed by ngspice beside the device's own total
PARTS = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(1overf|thermal)$")
DEVICE = re.compile(r"^onoise[._][a-z]\.(.+)$")
KIT_LEAF = re.compile(r"\.(msky130_fd_pr__\w+|x0\.rbody|x0\.rhead)$")


def side_free(net):
    """Fold the two halves' nets together (port_p and port_n are both port)."""
    net = re.sub(r"^xind_[pn]_", "xind_", net)
    net = re.sub(r"_[pn]$", "", net)
    return {"inp": "in", "inn": "in", "outp": "out", "outn": "out"}.get(net, net)


def core_role(model, nets):
    """Role of an extracted device of apf_pair in the schematic. Magic numbers the devices, so
    the role comes from the labelled nets they connect."""
    if "cap_mim" in model:
        return None
    nets = [side_free(net) for net in nets]
    if "res_high_po" in model:
        ends = set(nets[:2])
        if ends == {"in", "out"}:
            return "r1"
        if ends == {"xind_tap", "port"}:
            return "rshift"
        if "gate" in ends:
            return "rp_bank"
        return "core_other"
    drain, gate, source = nets[0], nets[1], nets[2]
    channel = {drain, source}
    if "nfet" in model:
        if gate == "in" and channel == {"port", "out"}:
            return "m1"
        if gate == "gate" and channel == {"port", "vss"}:
            return "mind"
        if gate == "gate" and channel == {"port"}:
            return "cn"
        if "xind_tap" in channel:
            return "rp_switches"
    elif gate == "vbp" and channel == {"out", "vdd"}:
        return "load"
    elif gate == "vbp" and channel == {"xind_tap", "vdd"}:
        return "feed"
    elif gate == "trim" and channel == {"xind_tap", "vdd"}:
        return "trim"
    return "core_other"


def buffer_role(model, nets):
    gate = nets[1]
    return {"in": "follower", "vbn": "sink"}.get(gate, "buffer_other")


def instances(cells):
    """Lines of each extracted subcircuit, by instance name in lower case."""
    blocks, block = {}, None
    for line in Path(cells).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            block = fields[1]
            blocks[block] = {}
        elif fields[0].lower() == ".ends":
            block = None
        elif block and fields[0][0] in "xX":
            model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
            if model:
                nets = fields[1:fields.index(model)]
                blocks[block][fields[0].lower()] = (model, nets)
    return blocks


def group(path, blocks):
    """Stage and role of one device's output noise, from its instance path."""
    names = path.split(".")
    if names[0] in BENCH_GROUPS:
        return BENCH_GROUPS[names[0]], BENCH_GROUPS[names[0]]
    if names[0] != "xdut" or len(names) < 3:
        return "other", "other"
    if names[1] == "xbias":
        return "bias", "bias"

    # the line's stages, or the macro as one
    stage, rest = "macro", names[1:]
    line_stage = LINE_STAGE.match(names[1])
    if line_stage:
        stage, rest = line_stage.group(1) + line_stage.group(2), names[2:]
        if line_stage.group(1) == "driver":
            return stage, "line_driver"
    block = MACRO_BLOCKS.get(rest[0])
    if block is None or len(rest) < 2:
        return stage, "other"
    if block == "servo":
        return stage, "servo"
    device = blocks.get(block, {}).get(rest[1])
    if device is None:
        raise InputError(f"{path}: no such device in the extracted {block}")
    return stage, core_role(*device) if block == "apf_pair" else buffer_role(*device)


def at(frequency, values, ghz):
    k = int(np.argmin(abs(frequency - ghz * 1e9)))
    if abs(frequency[k] - ghz * 1e9) > 1e3:
        raise InputError(f"no noise point at {ghz} GHz")
    return values[k]


def shares_at(frequency, power, total):
    """Shares in percent at 0.5 GHz, largest first."""
    shares = {key: 100 * at(frequency, value, SHARE_GHZ) / at(frequency, total**2, SHARE_GHZ)
              for key, value in power.items()}
    return sorted(shares.items(), key=lambda item: -item[1])


def output(run, name):
    """Figures of one noise table: noise_contributions.txt, or noise_NAME.txt for a tap."""
    suffix = f"_{name}" if name else ""
    prefix = f"{name}_" if name else ""
    table = run / (f"noise_{name}.txt" if name else TABLE)
    if not table.is_file():
        raise InputError(f"{table}: missing")
    names = table.read_text().split("\n", 1)[0].split()
    data = wrdata.read(table, "frequency", len(names))
    frequency = data[:, 0]
    column = {name: data[:, k] for k, name in enumerate(names)}
    if "onoise_spectrum" not in column:
        raise InputError(f"{table}: no onoise_spectrum")
    total = column["onoise_spectrum"]

    # one total a device, in V/sqrt(Hz), added as powers
    blocks = instances(run / "cells.spice")
    by_role, by_stage, source = {}, {}, np.zeros_like(total)
    for name, values in column.items():
        if PARTS.search(name):
            continue
        match = DEVICE.match(name)
        if not match:
            continue
        path = KIT_LEAF.sub("", match.group(1))
        if path in SOURCE:
            source += values**2
        stage, role = group(path, blocks)
        if role:
            by_role[role] = by_role.get(role, 0) + values**2
            by_stage[stage] = by_stage.get(stage, 0) + values**2
    if not np.all(source > 0):
        raise InputError(f"{table}: the source resistors make no noise")
    summed = sum(by_role.values())
    if np.max(abs(summed / total**2 - 1)) > 1e-3:
        raise InputError(f"{table}: the devices add to {np.max(summed / total**2):.4f} of the total")

    figure = 10 * np.log10(total**2 / source)
    (run / f"noise_figure{suffix}.txt").write_text(
        "".join(f"{f / 1e9:.3f} {nf:.3f}\n" for f, nf in zip(frequency, figure)))
    figures = [(f"{prefix}nf_{str(ghz).replace('.', 'p')}ghz_db", at(frequency, figure, ghz))
               for ghz in POINTS_GHZ]
    figures.append((f"{prefix}onoise_0p5ghz_nv", at(frequency, total, SHARE_GHZ) * 1e9))

    # shares at 0.5 GHz, each group written out and the first few printed; the line's
    # stages as well
    roles = shares_at(frequency, by_role, total)
    stages = shares_at(frequency, by_stage, total)
    (run / f"noise_shares{suffix}.txt").write_text(
        "".join(f"{key} {share:.2f}\n" for key, share in roles)
        + ("".join(f"stage {key} {share:.2f}\n" for key, share in stages) if name else ""))
    figures += [(f"{prefix}share_{key}_pct", share) for key, share in roles[:LISTED]]
    figures.append((f"{prefix}share_source_pct", dict(roles)["source"]))
    if any(key.startswith("section") for key in by_stage):
        figures += [(f"{prefix}share_{key}_pct", share) for key, share in stages
                    if key.startswith(("section", "driver"))]
    return figures


def measure(args):
    run = wrdata.run_dir(args)
    figures = []
    for name in args.taps or [""]:
        figures += output(run, name)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    parser.add_argument("taps", nargs="*",
                        help="read noise_TAP.txt for each TAP (tap1, tap4) instead of the macro's table")
    args = parser.parse_args()
    wrdata.main(lambda: measure(args))


if __name__ == "__main__":
    main()
