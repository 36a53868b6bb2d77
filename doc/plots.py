#!/usr/bin/env python3
"""Datasheet curves from a sign-off run folder and the datasheet folders under build/datasheet."""

import argparse
import csv
import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
import group_delay  # noqa: E402
import pulse  # noqa: E402
import wrdata  # noqa: E402
from wrdata import InputError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_rc_low", "ff_hot_rc_high")
PULSE_CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(8)
BENCH_CODES = (0, 4, 7)
PSRR_LIMIT_DB = 30
COLOURS = dict(zip(CORNERS, ("C0", "C3", "C2", "C1", "C4")))
SIZE = (5, 3.5)
DPI = 110
MODEL_HEADER = ["code", "transistor_ps", "model_ps"]
# figures name their runs by command, never by the folder they were read from
SIGNOFF_RUN = "signoff run signoff/sopra_delay.toml"


class Inputs:
    """Paths of every input, checked all at once so that one message lists what is missing."""

    def __init__(self, run, datasheet, model):
        self.run = run
        self.datasheet = datasheet
        self.model = model

    def extracted_ac(self, corner, code):
        return self.run / "ac" / corner / f"ac_code{code}.txt"

    def schematic_ac(self, corner, code):
        return self.datasheet / "schematic" / corner / f"ac_code{code}.txt"

    def model_csv(self, corner):
        return self.run / "model" / corner / "model_delay.csv"

    def pulse_sweep(self, corner, code):
        return self.datasheet / "pulse" / corner / f"pulse_code{code}.txt"

    def pulse_bench(self, corner, code):
        return self.run / "pulse" / corner / f"pulse_code{code}.txt"

    def psrr_samples(self, corner):
        folders = [path for path in (self.run / "psrr").glob(f"{corner}_sample_*") if path.is_dir()]
        folders.sort(key=lambda path: int(path.name.rsplit("_", 1)[1]))
        return [folder / "psrr.txt" for folder in folders]

    def check(self):
        missing = {}

        # a missing folder is named once, in place of each of its files
        def need(path, made_by):
            if not path.parent.is_dir():
                missing[f"{path.parent}/ ({made_by})"] = None
            elif not path.is_file():
                missing[f"{path} ({made_by})"] = None

        for corner in CORNERS:
            for code in CODES:
                need(self.extracted_ac(corner, code), "ac bench of the sign-off run")
                need(self.schematic_ac(corner, code), "make datasheet-schematic")
            if self.model:
                need(self.model_csv(corner), "model bench of the sign-off run")
            samples = self.psrr_samples(corner)
            if not samples:
                missing[f"{self.run / 'psrr' / corner}_sample_*/ (psrr bench of the sign-off run)"] = None
            for path in samples:
                need(path, "psrr bench of the sign-off run")
        for corner in PULSE_CORNERS:
            for code in CODES:
                need(self.pulse_sweep(corner, code), "make datasheet-pulse")
            for code in BENCH_CODES:
                need(self.pulse_bench(corner, code), "pulse bench of the sign-off run")
        if missing:
            raise InputError("missing inputs:\n  " + "\n  ".join(missing))


def read_model(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != MODEL_HEADER:
        raise InputError(f"{path}: header is not {','.join(MODEL_HEADER)}")
    if len(rows) != 1 + len(CODES):
        raise InputError(f"{path}: {len(rows) - 1} rows, expected one for each of the {len(CODES)} codes")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise InputError(f"{path}:{number}: {len(row)} fields, expected 3")
        try:
            code, transistor, model = int(row[0]), float(row[1]), float(row[2])
        except ValueError:
            raise InputError(f"{path}:{number}: '{','.join(row)}' is not a code and two delays") from None
        if not (math.isfinite(transistor) and math.isfinite(model)) or transistor <= 0 or model <= 0:
            raise InputError(f"{path}:{number}: delays must be positive")
        table[code] = (transistor, model)
    if sorted(table) != list(CODES):
        raise InputError(f"{path}: codes are {sorted(table)}, expected 0 to 7 once each")
    return [table[code][1] for code in CODES], [table[code][0] for code in CODES]


def low_frequency_delays(path_of):
    return [group_delay.section(path_of(code))["gd_lf"] for code in CODES]


def stamp(fig, source, script="doc/plots.py"):
    fig.text(0.01, 0.01, f"{script}: {source}", fontsize=5.5, color="grey")
    fig.tight_layout(rect=(0, 0.035, 1, 1))


def table(title, rows, digits=1):
    print(title)
    for name, values in rows:
        print(f"  {name:<20}" + " ".join(f"{value:8.{digits}f}" for value in values))


def delay_against_code(inputs, out):
    panels = ["extracted blocks", "schematic"] + (["model"] if inputs.model else [])
    fig, axes = plt.subplots(1, len(panels), figsize=SIZE, dpi=DPI, sharey=True)
    curves = dict.fromkeys(panels)
    for corner in CORNERS:
        extracted = low_frequency_delays(lambda code: inputs.extracted_ac(corner, code))
        schematic = low_frequency_delays(lambda code: inputs.schematic_ac(corner, code))
        rows = [("extracted", extracted), ("schematic", schematic)]
        curves["extracted blocks"], curves["schematic"] = extracted, schematic
        if inputs.model:
            model, transistor = read_model(inputs.model_csv(corner))
            curves["model"] = model
            rows += [("model", model), ("model's transistors", transistor)]
        rows.append(("extracted step", np.diff(extracted)))
        table(f"group delay at 0.1 GHz (ps), {corner}", rows)
        for axis, panel in zip(axes, panels):
            axis.plot(CODES, curves[panel], color=COLOURS[corner], marker="o", markersize=2.5,
                      linewidth=1, label=corner)

    for axis, panel in zip(axes, panels):
        axis.set_title(panel, fontsize=8)
        axis.set_xlabel("code", fontsize=8)
        axis.set_xticks(CODES)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("group delay at 0.1 GHz (ps)", fontsize=8)
    axes[0].legend(fontsize=5.5, loc="upper left")
    source = f"ac bench, extracted blocks ({SIGNOFF_RUN}); ac --schematic (make datasheet-schematic); "
    source += f"model bench ({SIGNOFF_RUN})" if inputs.model else "model left out (--without-model)"
    stamp(fig, source)
    fig.savefig(out / "delay_vs_code.png")
    plt.close(fig)


def response(inputs, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=DPI, sharex=True)
    for code in CODES:
        freq, h = group_delay.load(inputs.extracted_ac("tt", code))
        delay = group_delay.group_delay(freq, h) * 1e12
        band = (freq >= 5e7) & (freq <= 2e9)
        top.plot(freq[band] / 1e9, delay[band], label=f"code {code}")
        bottom.plot(freq[band] / 1e9, 20 * np.log10(np.abs(h[band])))
    for axis in (top, bottom):
        axis.axvspan(0.1, 1.5, color="grey", alpha=0.08)
        axis.grid(alpha=0.3)
    top.set_ylabel("group delay (ps)")
    bottom.set_ylabel("gain (dB)")
    bottom.set_xlabel("frequency (GHz), tt")
    low, high = top.get_ylim()
    top.set_ylim(low, high + 0.3 * (high - low))
    top.legend(fontsize=6, ncol=4, loc="upper left")
    stamp(fig, f"ac bench at tt, extracted blocks ({SIGNOFF_RUN})")
    fig.savefig(out / "response_tt.png")
    plt.close(fig)

    gains = [group_delay.section(inputs.extracted_ac(corner, 4))["gain_lf"] for corner in CORNERS]
    print("gain at 0.1 GHz, code 4 (dB): "
          + ", ".join(f"{corner} {gain:.2f}" for corner, gain in zip(CORNERS, gains)))


def pulse_against_code(inputs, out):
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in PULSE_CORNERS:
        colour = COLOURS[corner]
        sweep = [pulse.correlate(inputs.pulse_sweep(corner, code)) for code in CODES]
        bench = [pulse.correlate(inputs.pulse_bench(corner, code)) for code in BENCH_CODES]
        delays = [delay * 1e12 for delay, _ in sweep]
        axis.plot(CODES, delays, color=colour, marker="o", markersize=3, label=corner)
        axis.plot(BENCH_CODES, [delay * 1e12 for delay, _ in bench], color=colour,
                  linestyle="none", marker="s", markersize=7, markerfacecolor="none")
        table(f"pulse delay (ps) and fidelity, {corner}",
              [("pulse_sweep", delays), ("fidelity", [fidelity for _, fidelity in sweep])], digits=3)
        table(f"pulse bench, codes {', '.join(map(str, BENCH_CODES))}, {corner}",
              [("pulse", [delay * 1e12 for delay, _ in bench])], digits=3)

    marks = [Line2D([], [], color="k", marker="o", markersize=3, label="pulse_sweep, en high"),
             Line2D([], [], color="k", linestyle="none", marker="s", markerfacecolor="none",
                    label="pulse bench, woken by the sequencer")]
    first = axis.legend(fontsize=6, loc="upper left")
    axis.add_artist(first)
    axis.legend(handles=marks, fontsize=6, loc="lower right")
    axis.set_xlabel("code")
    axis.set_ylabel("pulse delay (ps)")
    axis.grid(alpha=0.3)
    stamp(fig, f"pulse_sweep (make datasheet-pulse) and pulse bench ({SIGNOFF_RUN}), "
               "extracted blocks")
    fig.savefig(out / "pulse_vs_code.png")
    plt.close(fig)


def rejection(inputs, out):
    curves = {}
    for corner in CORNERS:
        curves[corner] = []
        for path in inputs.psrr_samples(corner):
            data = wrdata.read(path, "frequency", 2)
            curves[corner].append((path.parent.name, data[:, 0], data[:, 1]))
    worst = {corner: min(curves[corner], key=lambda sample: sample[2].min()) for corner in CORNERS}
    worst_corner = min(CORNERS, key=lambda corner: worst[corner][2].min())
    for corner in CORNERS:
        name, _, values = worst[corner]
        print(f"supply rejection, {corner}: {values.min():.1f} dB worst ({name}, "
              f"{len(curves[corner])} samples)")

    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in dict.fromkeys(("tt", worst_corner)):
        colour = COLOURS[corner]
        for name, freq, values in curves[corner]:
            axis.semilogx(freq / 1e6, values, color=colour, linewidth=0.5, alpha=0.35)
        name, freq, values = worst[corner]
        axis.semilogx(freq / 1e6, values, color=colour, linewidth=1.5,
                      label=f"{corner}, sample {name.rsplit('_', 1)[1]}, worst of {len(curves[corner])}")
    axis.axhline(PSRR_LIMIT_DB, color="k", linestyle=":", linewidth=0.8, label="limit")
    axis.set_xlabel("supply frequency (MHz), code 4")
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6)
    stamp(fig, f"psrr bench, mismatch samples, extracted blocks ({SIGNOFF_RUN})")
    fig.savefig(out / "psrr.png")
    plt.close(fig)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/sopra_delay/spec", type=pathlib.Path,
                        help="spec folder of a sign-off run")
    parser.add_argument("--datasheet", default="build/datasheet", type=pathlib.Path,
                        help="folder of make datasheet-schematic and datasheet-pulse")
    parser.add_argument("--out", default="doc/figures", type=pathlib.Path)
    parser.add_argument("--without-model", action="store_true",
                        help="draw the delay against code without the model, which is then named as left out")
    args = parser.parse_args()

    inputs = Inputs(args.run, args.datasheet, model=not args.without_model)
    try:
        inputs.check()
        args.out.mkdir(parents=True, exist_ok=True)
        delay_against_code(inputs, args.out)
        response(inputs, args.out)
        pulse_against_code(inputs, args.out)
        rejection(inputs, args.out)
    except InputError as error:
        sys.exit(f"plots.py: {error}")
