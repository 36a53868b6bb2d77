"""measure/model_fit.py on a section, a bank and a wake-up of known parameters."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
import wrdata  # noqa: E402
from wrdata import InputError  # noqa: E402

SWEEP = 10 ** np.arange(7, np.log10(3e9), 0.02)
CODES = np.arange(8)
NS = 1e-9

# a known circuit, close to the drawn core at tt
BANK = {"r_shift": 240.0, "g_enable": 2.2e-3, "g_branch": 0.75e-3}
CIRCUIT = {
    "g_port": 20e-3, "g_e": 8.0e-3, "l_per_ohm": 15e-12, "l_fixed": 4.0e-9, "c_port": 250e-15,
    "tau_fixed": 8e-12, "buffer_gain": 0.5, "gain_per_code": 0.0,
}


# R_P bank

def test_bank_recovered():
    r_p = model_fit.bank_formula(CODES, **BANK)
    fit = model_fit.fit_bank(CODES, r_p)
    for key, value in BANK.items():
        assert fit[key] == pytest.approx(value, rel=1e-3)
    assert fit["bank_error"] < 1e-6


def test_bank_order_does_not_matter():
    r_p = model_fit.bank_formula(CODES, **BANK)
    fit = model_fit.fit_bank(CODES[::-1], r_p[::-1])
    assert fit["g_branch"] == pytest.approx(BANK["g_branch"], rel=1e-3)


def test_bank_branch_doubled_is_seen():
    doubled = {**BANK, "g_branch": 2 * BANK["g_branch"]}
    fit = model_fit.fit_bank(CODES, model_fit.bank_formula(CODES, **doubled))
    assert fit["g_branch"] == pytest.approx(2 * BANK["g_branch"], rel=1e-3)


def test_bank_off_formula_shows_its_error():
    # the middle branch at 1.5 G_0 instead of 2 G_0, as if its resistor were drawn a third too long
    conductance = BANK["g_enable"] + BANK["g_branch"] * (4 * (CODES < 4) + 1.5 * (CODES % 4 < 2) + (CODES % 2 == 0))
    fit = model_fit.fit_bank(CODES, BANK["r_shift"] + 1 / conductance)
    assert fit["bank_error"] > 0.01


@pytest.mark.parametrize("codes, r_p", [
    (CODES[:7], model_fit.bank_formula(CODES[:7], **BANK)),
    (CODES, -model_fit.bank_formula(CODES, **BANK)),
    (CODES, model_fit.bank_formula(CODES, **BANK)[::-1]),
])
def test_bank_refused(codes, r_p):
    with pytest.raises(InputError):
        model_fit.fit_bank(codes, r_p)


def bank_log(values, port=((-5e-3, 1.0), (0.0, 1.1), (5e-3, 1.2))):
    lines = [f"bank code {code} r_p {value:.9e}" for code, value in enumerate(values)]
    lines += [f"port v {volts:.6f} i {current:.9e}" for volts, current in port]
    return "\n".join(["ngspice banner"] + lines + ["done"]) + "\n"


def test_bank_log_read():
    values = model_fit.bank_formula(CODES, **BANK)
    codes, r_p = model_fit.parse_bank(bank_log(values))
    assert codes == list(CODES)
    assert r_p == pytest.approx(values)
    assert model_fit.parse_port(bank_log(values)) == pytest.approx(20.0)


@pytest.mark.parametrize("log", [
    bank_log(model_fit.bank_formula(CODES, **BANK)[:7]),
    bank_log(model_fit.bank_formula(CODES, **BANK)).replace("r_p 3", "r_p x3", 1),
    "",
])
def test_bank_log_refused(log):
    with pytest.raises(InputError):
        model_fit.fit_bank(*model_fit.parse_bank(log))


@pytest.mark.parametrize("port", [
    ((-5e-3, 1.0), (5e-3, 1.2)),
    ((0.0, 1.0), (0.0, 1.1), (0.0, 1.2)),
    ((-5e-3, 1.2), (0.0, 1.1), (5e-3, 1.0)),
])
def test_port_refused(port):
    with pytest.raises(InputError):
        model_fit.parse_port(bank_log(model_fit.bank_formula(CODES, **BANK), port))


# section and macro

def transfers(code, circuit=CIRCUIT, bank=BANK):
    s = 2j * np.pi * SWEEP
    r_p = model_fit.bank_formula(code, **bank)
    inductance = circuit["l_per_ohm"] * r_p + circuit["l_fixed"]
    a1 = inductance * circuit["g_e"]
    a2 = inductance * circuit["c_port"]
    ratio = circuit["g_e"] / circuit["g_port"]
    section = (1 - ratio) / (1 + ratio) * (1 - s * a1 + s**2 * a2) / (1 + s * a1 + s**2 * a2)
    gain = circuit["buffer_gain"] * (1 + circuit["gain_per_code"] * code)
    out = section * gain * np.exp(-s * circuit["tau_fixed"])
    return SWEEP, out, section


def test_section_recovered():
    sections = {code: transfers(code) for code in CODES}
    fit, transistor = model_fit.fit_section(sections, BANK, CIRCUIT["g_port"])
    for key in ("g_e", "l_per_ohm", "l_fixed", "c_port", "tau_fixed"):
        assert fit[key] == pytest.approx(CIRCUIT[key], rel=0.01), key
    section_gain = (1 - 0.4) / (1 + 0.4)
    assert fit["gain_code0"] == pytest.approx(section_gain * CIRCUIT["buffer_gain"], rel=1e-3)
    assert transistor[7] > transistor[0]


def test_section_gain_slope_recovered():
    circuit = {**CIRCUIT, "gain_per_code": 0.02}
    sections = {code: transfers(code, circuit) for code in CODES}
    fit, _ = model_fit.fit_section(sections, BANK, CIRCUIT["g_port"])
    assert fit["gain_per_code"] / fit["gain_code0"] == pytest.approx(0.02, rel=0.01)


def test_section_inductance_doubled_is_seen():
    circuit = {**CIRCUIT, "l_per_ohm": 2 * CIRCUIT["l_per_ohm"]}
    sections = {code: transfers(code, circuit) for code in CODES}
    fit, _ = model_fit.fit_section(sections, BANK, CIRCUIT["g_port"])
    assert fit["l_per_ohm"] == pytest.approx(2 * CIRCUIT["l_per_ohm"], rel=0.01)


def test_section_flipped_phase_refused():
    sections = {code: tuple(np.conj(h) if k else h for k, h in enumerate(transfers(code)))
                for code in CODES}
    with pytest.raises(InputError):
        model_fit.fit_section(sections, BANK, CIRCUIT["g_port"])


def test_section_missing_code_refused():
    sections = {code: transfers(code) for code in CODES[:7]}
    with pytest.raises(InputError):
        model_fit.fit_section(sections, BANK, CIRCUIT["g_port"])


def write_transfer(path, freq, out, section):
    names = ["frequency", "real(h_out)", "imag(h_out)", "real(h_section)", "imag(h_section)"]
    wrdata.write(path, names, [freq, out.real, out.imag, section.real, section.imag])


def test_transfer_file_read(tmp_path):
    write_transfer(tmp_path / "section.txt", *transfers(4))
    freq, (out, section) = model_fit.read_transfer(tmp_path / "section.txt", 2)
    assert np.allclose(out, transfers(4)[1], rtol=1e-6)


def test_transfer_file_refused(tmp_path):
    path = tmp_path / "section.txt"
    with pytest.raises(InputError):
        model_fit.read_transfer(path, 2)
    write_transfer(path, *transfers(4))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(InputError):
        model_fit.read_transfer(path, 2)
    path.write_text(text.replace("e+07", "e+0x", 1))
    with pytest.raises(InputError):
        model_fit.read_transfer(path, 2)


# supply and power-down

def test_supply_slope():
    freq = SWEEP
    s = 2j * np.pi * freq
    low = (freq, 0.30 * np.exp(-s * 202e-12))
    high = (freq, 0.31 * np.exp(-s * 198e-12))
    supply = model_fit.fit_supply(low, high, (200e-12, 0.305), (-0.03, 0.03))
    assert supply["delay_per_volt"] == pytest.approx(-4e-12 / 0.06 / 200e-12, rel=1e-3)
    assert supply["gain_per_volt"] == pytest.approx(0.01 / 0.06 / 0.305, rel=1e-3)


def test_supply_steps_stay_in_range():
    assert model_fit.supply_steps(1.8) == pytest.approx((-0.03, 0.03))
    assert model_fit.supply_steps(1.71) == pytest.approx((0.0, 0.03))
    assert model_fit.supply_steps(1.89) == pytest.approx((-0.03, 0.0))
    with pytest.raises(InputError):
        model_fit.supply_steps(2.5)


def test_powerdown_refused_when_it_passes_gain():
    with pytest.raises(InputError):
        model_fit.fit_powerdown(SWEEP, 2.0 * np.ones(len(SWEEP), dtype=complex))


# wake-up

WAKE_FREQ = 1e8
EN = 20 * NS
FINAL = 200e-12


def write_wake(path, dead=70 * NS, start=0.4, tau=12 * NS, step=50e-12, end=420 * NS, drift=0.0):
    time = np.arange(0, end + step / 2, step)
    since = time - EN - dead
    delay = FINAL * (1 + start * np.exp(-np.clip(since, 0, None) / tau))
    live = since >= 0
    vin = 0.05 * np.sin(2 * np.pi * WAKE_FREQ * time)
    # drift: output offset that grows linearly from en to the end of the record (V)
    offset = drift * np.clip((time - EN) / (end - EN), 0, 1)
    vout = np.where(live, 0.015 * np.sin(2 * np.pi * WAKE_FREQ * (time - delay)),
                    1e-4 * np.sin(2 * np.pi * WAKE_FREQ * (time - 3e-9))) + offset
    enable = 1.8 * np.clip((time - EN) / 0.1e-9, 0, 1)
    wrdata.write(path, ["time", "vin", "vout", "enable"], [time, vin, vout, enable])


def test_wake_recovered(tmp_path):
    write_wake(tmp_path / "wake.txt")
    fit = model_fit.fit_wake(tmp_path / "wake.txt", WAKE_FREQ)
    assert fit["wake_tau"] == pytest.approx(12 * NS, rel=0.05)
    # the first live crossing comes within one period of the dead time
    assert 70 * NS <= fit["wake_dead"] <= 80 * NS
    settle = fit["wake_dead"] + fit["wake_tau"] * math.log(abs(fit["wake_delay_start"]) / 0.05)
    assert settle == pytest.approx(70 * NS + 12 * NS * math.log(0.4 / 0.05), abs=2 * NS)


def test_wake_time_constant_doubled_is_seen(tmp_path):
    write_wake(tmp_path / "wake.txt", tau=24 * NS)
    fit = model_fit.fit_wake(tmp_path / "wake.txt", WAKE_FREQ)
    assert fit["wake_tau"] == pytest.approx(24 * NS, rel=0.05)


def test_wake_offset_drift_is_not_delay(tmp_path):
    # 1 mV of offset on a 15 mV output moves a zero crossing by about 10 ps at 0.1 GHz
    write_wake(tmp_path / "wake.txt", drift=-1e-3)
    fit = model_fit.fit_wake(tmp_path / "wake.txt", WAKE_FREQ)
    assert fit["wake_tau"] == pytest.approx(12 * NS, rel=0.05)
    assert 70 * NS <= fit["wake_dead"] <= 80 * NS


def test_wake_refused_without_settling(tmp_path):
    write_wake(tmp_path / "wake.txt", start=0.0)
    with pytest.raises(InputError):
        model_fit.fit_wake(tmp_path / "wake.txt", WAKE_FREQ)


def test_wake_refused_when_missing(tmp_path):
    with pytest.raises(InputError):
        model_fit.fit_wake(tmp_path / "wake.txt", WAKE_FREQ)


# comparison and the model's parameters

def test_worst_error_either_order():
    transistor = {code: 200.0 + code for code in CODES}
    model = dict(transistor)
    model[2] = transistor[2] * 1.03
    model[5] = transistor[5] * 0.96
    assert model_fit.worst_error(transistor, model) == (pytest.approx(4.0), 5)
    assert model_fit.worst_error(model, transistor)[1] == 5


def test_worst_error_needs_every_code():
    transistor = {code: 200.0 for code in CODES}
    with pytest.raises(InputError):
        model_fit.worst_error(transistor, {code: 200.0 for code in CODES[:7]})


def test_parameter_list_needs_every_parameter():
    params = {key: 1.0 for _, key in model_fit.PARAMETERS}
    assert model_fit.parameter_list(params).count("\n") == len(model_fit.PARAMETERS)
    del params["wake_tau"]
    with pytest.raises(InputError):
        model_fit.parameter_list(params)


def test_operating_point_line_needed():
    assert model_bench.operating_point("operating_point port_v 0.5 vbp_v 1.1 trim_v 1.2\n") == [0.5, 1.1, 1.2]
    with pytest.raises(InputError):
        model_bench.operating_point("no such line\n")
