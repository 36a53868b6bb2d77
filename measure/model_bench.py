#!/usr/bin/env python3
"""Model bench: block simulations at one corner, the model's parameters, and the model against the transistors."""

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import group_delay
import model_fit
import wrdata
from spice_run import SPICE_INIT, spice, with_settings
from wrdata import InputError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "sopra_delay_model.sv"
WAKE_FREQ = 1e8


def deck(name, run, header, netlist, params=(), variables=(), label=None):
    """Write the bench's deck behind the sign-off header and netlist, and return its path.

    label names the run's deck and log where one deck runs more than once."""
    title, body = (BENCH / f"{name}.sp").read_text().split("\n", 1)
    lines = [title, f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines += [f".param {key}={value:.10g}" for key, value in params]
    body = with_settings(name, body, variables)
    path = run / f"{label or name}_run.sp"
    path.write_text("\n".join(lines) + "\n" + body + ".end\n")
    return path


def operating_point(text):
    found = re.findall(r"^operating_point port_v (\S+) vbp_v (\S+) trim_v (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise InputError("section: the operating point line is missing")
    return [float(value) for value in found[0]]


def simulate(run, header, netlist, steps):
    low, high = steps
    section_log = spice(deck("section", run, header, netlist,
                             variables=[("supply_low", low), ("supply_high", high)]), run)
    port_v, vbp_v, trim_v = operating_point(section_log)
    bank_log = spice(deck("bank", run, header, None,
                          [("port_v", port_v), ("vbp_v", vbp_v), ("trim_v", trim_v)]), run)
    spice(deck("wake", run, header, netlist), run)
    return bank_log


def fit(run, vdd, steps, bank_log):
    bank = model_fit.fit_bank(*model_fit.parse_bank(bank_log))
    g_port = model_fit.parse_port(bank_log)

    sections = {}
    for code in model_fit.CODES:
        freq, (h_out, h_section) = model_fit.read_transfer(run / f"section_code{code}.txt", 2)
        sections[code] = (freq, h_out, h_section)
    section, transistor = model_fit.fit_section(sections, bank, g_port)

    freq, h_out, _ = sections[4]
    nominal = (transistor[4], model_fit.at(freq, np.abs(h_out), model_fit.LOW))
    supply = model_fit.fit_supply(group_delay.load(run / "supply_low.txt"),
                                  group_delay.load(run / "supply_high.txt"), nominal, steps)
    powerdown = model_fit.fit_powerdown(*group_delay.load(run / "powerdown.txt"))
    wakeup = model_fit.fit_wake(run / "wake.txt", WAKE_FREQ)

    params = {**bank, **section, **supply, **powerdown, **wakeup, "vdd": vdd, "g_port": g_port}
    return params, transistor


def run_model(run, params):
    (run / "model_parameters.svh").write_text(model_fit.parameter_list(params))
    wait = (params["wake_dead"] + 15 * params["wake_tau"]) / model_fit.NS
    image = run / "model_tb.vvp"
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(run), f"-DSUPPLY={params['vdd']:.6f}",
         f"-DWAKE_WAIT_NS={wait:.3f}", "-s", "model_tb", "-o", str(image),
         str(BENCH / "model_tb.sv"), str(MODEL)],
        capture_output=True, text=True)
    if compile_log.returncode:
        raise InputError(f"iverilog failed: {compile_log.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (run / "model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode or "model_tb done" not in result.stdout:
        raise InputError(f"model_tb did not finish: {(result.stdout + result.stderr)[-300:]}")
    delays = {int(code): float(value) * 1e-12 for code, value in
              re.findall(r"^model_delay_code(\d)_ps (\S+)$", result.stdout, re.MULTILINE)}
    gains = {int(code): float(value) for code, value in
             re.findall(r"^model_gain_code(\d) (\S+)$", result.stdout, re.MULTILINE)}
    if sorted(delays) != list(model_fit.CODES) or sorted(gains) != list(model_fit.CODES):
        raise InputError("model_tb: a code's delay or gain is missing")
    return delays, gains


def measure(run):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and vdd):
        raise InputError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    (run / ".spiceinit").write_text(SPICE_INIT.format(root=ROOT))

    vdd = float(vdd)
    steps = model_fit.supply_steps(vdd)
    bank_log = simulate(run, header, netlist, steps)
    params, transistor = fit(run, vdd, steps, bank_log)
    model, gains = run_model(run, params)
    error, code = model_fit.worst_error(transistor, model)

    with open(run / "model_delay.csv", "w") as table:
        table.write("code,transistor_ps,model_ps\n")
        for k in model_fit.CODES:
            table.write(f"{k},{transistor[k] * 1e12:.3f},{model[k] * 1e12:.3f}\n")

    figures = [("delay_err_pct", error), ("delay_err_code", code)]
    figures += [(f"model_delay_code{k}_ps", model[k] * 1e12) for k in model_fit.CODES]
    figures += [
        ("r_shift_ohm", params["r_shift"]),
        ("g_enable_ms", params["g_enable"] * 1e3),
        ("g_branch_ms", params["g_branch"] * 1e3),
        ("bank_fit_err_pct", params["bank_error"] * 100),
        ("g_port_ms", params["g_port"] * 1e3),
        ("g_e_ms", params["g_e"] * 1e3),
        ("l_per_ohm_ph", params["l_per_ohm"] * 1e12),
        ("l_fixed_nh", params["l_fixed"] * 1e9),
        ("c_port_ff", params["c_port"] * 1e15),
        ("tau_fixed_ps", params["tau_fixed"] * 1e12),
        ("gain_code0", params["gain_code0"]),
        ("gain_per_code", params["gain_per_code"]),
        ("model_gain_code4", gains[4]),
        ("delay_per_volt_pct", params["delay_per_volt"] * 100),
        ("gain_per_volt_pct", params["gain_per_volt"] * 100),
        ("isolation_db", -20 * np.log10(params["isolation"])),
        ("wake_dead_ns", params["wake_dead"] * 1e9),
        ("wake_delay_start_pct", params["wake_delay_start"] * 100),
        ("wake_gain_start_pct", params["wake_gain_start"] * 100),
        ("wake_tau_ns", params["wake_tau"] * 1e9),
    ]
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    wrdata.add_dir(parser)
    args = parser.parse_args()
    wrdata.main(lambda: measure(wrdata.run_dir(args)))
