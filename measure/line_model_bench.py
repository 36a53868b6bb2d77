#!/usr/bin/env python3
"""Line model bench: the line's first three sections at one corner, the model's parameters, and the model at the line's taps."""

import argparse
import os
import subprocess
from pathlib import Path

import numpy as np

import line_fit
import model_fit
import wrdata
from model_bench import deck
from spice_run import SPICE_INIT, spice
from wrdata import InputError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "model"
MODELS = [ROOT / "model" / "sopra_line_model.sv", ROOT / "model" / "sopra_delay_model.sv"]
SETS = line_fit.MATCHED_SETS + (line_fit.MIXED_SET,)


def line_deck(run, header, netlist, sets):
    """The line deck, with its code sets as ngspice lists at the top of its control block."""
    path = deck("line", run, header, netlist)
    text = path.read_text()
    if text.count(".control\n") != 1:
        raise InputError("line.sp: expected one .control block")
    path.write_text(text.replace(".control\n", ".control\n" + line_fit.code_lists(sets)))
    return path


def simulate(run, header, netlist, steps):
    low, high = steps
    stages_log = spice(deck("line_stages", run, header, netlist,
                            variables=[("supply_low", low), ("supply_high", high)]), run)
    banks = {}
    for part, (port_v, vbp_v, trim_v) in line_fit.operating_points(stages_log).items():
        banks[part] = spice(deck("bank", run, header, None,
                                 [("port_v", port_v), ("vbp_v", vbp_v), ("trim_v", trim_v)],
                                 label=f"bank_{part}"), run)
    spice(line_deck(run, header, netlist, SETS), run)
    return banks


def fit(run, steps, banks):
    bank = model_fit.fit_bank(*model_fit.parse_bank(banks["first"]))
    g_port = {part: model_fit.parse_port(log) for part, log in banks.items()}
    stages = {code: line_fit.read_stages(run / f"stages_code{code}.txt") for code in line_fit.FIT_CODES}
    fits = line_fit.fit_stages(stages, bank, g_port)

    parts = len(line_fit.PARTS)
    low = model_fit.read_transfer(run / "stages_supply_low.txt", parts)
    high = model_fit.read_transfer(run / "stages_supply_high.txt", parts)
    supply = line_fit.fit_stages_supply(low, high, line_fit.nominal(stages), steps)
    for part in line_fit.PARTS:
        fits[part].update(supply[part], g_port=g_port[part])
    return bank, fits


def run_model(run, bank, fits, vdd):
    (run / "line_parameters.svh").write_text(line_fit.parameter_list(bank, fits, vdd))
    (run / "line_codes.svh").write_text(line_fit.code_calls(SETS))
    image = run / "line_model_tb.vvp"
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(run), f"-DSUPPLY={vdd:.6f}", "-DWAKE_WAIT_NS=10",
         "-s", "line_model_tb", "-o", str(image), str(BENCH / "line_model_tb.sv"), *map(str, MODELS)],
        capture_output=True, text=True)
    if compile_log.returncode:
        raise InputError(f"iverilog failed: {compile_log.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (run / "line_model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode or "line_model_tb done" not in result.stdout:
        raise InputError(f"line_model_tb did not finish: {(result.stdout + result.stderr)[-300:]}")
    return line_fit.parse_model(result.stdout, SETS)


def measure(run):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and vdd):
        raise InputError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    (run / ".spiceinit").write_text(SPICE_INIT.format(root=ROOT))

    vdd = float(vdd)
    steps = model_fit.supply_steps(vdd)
    banks = simulate(run, header, netlist, steps)
    bank, fits = fit(run, steps, banks)
    model = run_model(run, bank, fits, vdd)
    transistor = {line_fit.set_name(codes): line_fit.read_taps(run / f"line_set{index + 1}.txt")
                  for index, codes in enumerate(SETS)}

    with open(run / "line_model_taps.csv", "w") as table:
        table.write("codes,tap,transistor_ps,model_ps,transistor_gain_db,model_gain_db\n")
        for codes in SETS:
            name = line_fit.set_name(codes)
            for tap in line_fit.TAPS:
                (delay, gain), (model_delay, model_gain) = transistor[name][tap], model[name][tap]
                table.write(f"{name},{tap},{delay * 1e12:.3f},{model_delay * 1e12:.3f},"
                            f"{20 * np.log10(gain):.3f},{20 * np.log10(model_gain):.3f}\n")

    error, worst_set, worst_tap = line_fit.worst_tap_error(transistor, model, line_fit.MATCHED_SETS)
    mixed, _, mixed_tap = line_fit.worst_tap_error(transistor, model, [line_fit.MIXED_SET])
    figures = [
        ("tap_delay_err_pct", error),
        ("tap_delay_err_code", int(worst_set[0])),
        ("tap_delay_err_tap", worst_tap),
        ("mixed_delay_err_pct", mixed),
        ("mixed_delay_err_tap", mixed_tap),
    ]
    for codes in SETS:
        name = line_fit.set_name(codes)
        for tap in line_fit.TAPS:
            (delay, gain), (model_delay, model_gain) = transistor[name][tap], model[name][tap]
            figures += [
                (f"codes{name}_tap{tap}_transistor_ps", delay * 1e12),
                (f"codes{name}_tap{tap}_model_ps", model_delay * 1e12),
                (f"codes{name}_tap{tap}_transistor_gain_db", 20 * np.log10(gain)),
                (f"codes{name}_tap{tap}_model_gain_db", 20 * np.log10(model_gain)),
            ]
    for prefix in line_fit.PARTS:
        part = fits[prefix]
        figures += [
            (f"{prefix}_g_port_ms", part["g_port"] * 1e3),
            (f"{prefix}_g_e_ms", part["g_e"] * 1e3),
            (f"{prefix}_l_per_ohm_ph", part["l_per_ohm"] * 1e12),
            (f"{prefix}_l_fixed_nh", part["l_fixed"] * 1e9),
            (f"{prefix}_c_port_ff", part["c_port"] * 1e15),
            (f"{prefix}_tau_fixed_ps", part["tau_fixed"] * 1e12),
            (f"{prefix}_gain_code0", part["gain_code0"]),
            (f"{prefix}_gain_per_code", part["gain_per_code"]),
            (f"{prefix}_delay_per_volt_pct", part["delay_per_volt"] * 100),
            (f"{prefix}_gain_per_volt_pct", part["gain_per_volt"] * 100),
        ]
    figures += [
        ("r_shift_ohm", bank["r_shift"]),
        ("g_enable_ms", bank["g_enable"] * 1e3),
        ("g_branch_ms", bank["g_branch"] * 1e3),
        ("bank_fit_err_pct", bank["bank_error"] * 100),
    ]
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    args = parser.parse_args()
    wrdata.main(lambda: measure(wrdata.run_dir(args)))
