"""measure/line_fit.py and the line model on a line of known sections."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import line_fit  # noqa: E402
import line_model_bench  # noqa: E402
import model_fit  # noqa: E402
import wrdata  # noqa: E402
from conftest import fails  # noqa: E402
from wrdata import InputError  # noqa: E402

SWEEP = 10 ** np.arange(7, np.log10(3e9), 0.02)
BANK = {"r_shift": 228.0, "g_enable": 2.0e-3, "g_branch": 0.65e-3}

# three known parts, near the line's at tt: the first from the source EMF, the others from the
# tap before them, the last a little faster for the driver input it does not carry
PARTS = {
    "first": {"g_port": 23e-3, "g_e": 9.0e-3, "l_per_ohm": 13e-12, "l_fixed": 4.2e-9,
              "c_port": 280e-15, "tau_fixed": 20e-12, "part_gain": 0.70, "gain_per_code": 0.0},
    "stage": {"g_port": 23e-3, "g_e": 8.8e-3, "l_per_ohm": 13.5e-12, "l_fixed": 4.4e-9,
              "c_port": 290e-15, "tau_fixed": 60e-12, "part_gain": 1.95, "gain_per_code": 0.01},
    "last": {"g_port": 23e-3, "g_e": 8.8e-3, "l_per_ohm": 13.5e-12, "l_fixed": 4.4e-9,
             "c_port": 290e-15, "tau_fixed": 35e-12, "part_gain": 1.90, "gain_per_code": 0.01},
}


def section(code, part):
    """A part's section alone, and the part from the tap before it, at code."""
    s = 2j * np.pi * SWEEP
    inductance = part["l_per_ohm"] * model_fit.bank_formula(code, **BANK) + part["l_fixed"]
    a1 = inductance * part["g_e"]
    a2 = inductance * part["c_port"]
    ratio = part["g_e"] / part["g_port"]
    alone = (1 - ratio) / (1 + ratio) * (1 - s * a1 + s**2 * a2) / (1 + s * a1 + s**2 * a2)
    whole = alone * part["part_gain"] * (1 + part["gain_per_code"] * code) * np.exp(-s * part["tau_fixed"])
    return alone, whole


def write_columns(path, transfers):
    names, columns = ["frequency"], [SWEEP]
    for index, h in enumerate(transfers):
        names += [f"real(h{index})", f"imag(h{index})"]
        columns += [h.real, h.imag]
    wrdata.write(path, names, columns)


def write_stages(folder, parts=PARTS):
    for code in line_fit.FIT_CODES:
        transfers = []
        for name in line_fit.PARTS:
            alone, whole = section(code, parts[name])
            transfers += [whole, alone]
        write_columns(folder / f"stages_code{code}.txt", transfers)


def write_line(path, codes, parts=PARTS):
    """Source to each tap: the first part, then stages, the last section's part at tap 4."""
    names = ["first", "stage", "stage", "last"]
    tap, transfers = 1, []
    for name, code in zip(names, codes):
        tap = tap * section(code, parts[name])[1]
        transfers.append(tap)
    write_columns(path, transfers)


def fitted(folder):
    stages = {code: line_fit.read_stages(folder / f"stages_code{code}.txt") for code in line_fit.FIT_CODES}
    g_port = {name: PARTS[name]["g_port"] for name in line_fit.PARTS}
    return line_fit.fit_stages(stages, BANK, g_port)


# each part's fit

def test_parts_recovered(tmp_path):
    write_stages(tmp_path)
    fits = fitted(tmp_path)
    for name in line_fit.PARTS:
        for key in ("g_e", "l_per_ohm", "l_fixed", "c_port", "tau_fixed"):
            assert fits[name][key] == pytest.approx(PARTS[name][key], rel=0.01), (name, key)
    ratio = PARTS["stage"]["g_e"] / PARTS["stage"]["g_port"]
    stage_gain = (1 - ratio) / (1 + ratio) * PARTS["stage"]["part_gain"]
    assert fits["stage"]["gain_code0"] == pytest.approx(stage_gain, rel=1e-3)
    assert fits["stage"]["gain_per_code"] / fits["stage"]["gain_code0"] == pytest.approx(0.01, rel=0.01)


def test_driver_delay_is_seen(tmp_path):
    # a driver 25 ps slower puts 25 ps more into the stage's transport delay alone
    slower = {**PARTS, "stage": {**PARTS["stage"], "tau_fixed": PARTS["stage"]["tau_fixed"] + 25e-12}}
    write_stages(tmp_path, slower)
    fits = fitted(tmp_path)
    assert fits["stage"]["tau_fixed"] == pytest.approx(85e-12, rel=0.01)
    assert fits["last"]["tau_fixed"] == pytest.approx(35e-12, rel=0.01)


def test_stages_need_every_column(tmp_path):
    write_columns(tmp_path / "stages_code0.txt", section(0, PARTS["first"]))
    with pytest.raises(InputError):
        line_fit.read_stages(tmp_path / "stages_code0.txt")


def test_stages_need_codes_0_4_7(tmp_path):
    write_stages(tmp_path)
    stages = {code: line_fit.read_stages(tmp_path / f"stages_code{code}.txt") for code in (0, 4)}
    with pytest.raises(InputError):
        line_fit.fit_stages(stages, BANK, {name: 23e-3 for name in line_fit.PARTS})


def test_supply_slopes_per_part():
    s = 2j * np.pi * SWEEP
    delays = {"first": (222e-12, 218e-12), "stage": (282e-12, 278e-12), "last": (258e-12, 256e-12)}
    low = (SWEEP, [0.3 * np.exp(-s * delays[name][0]) for name in line_fit.PARTS])
    high = (SWEEP, [0.3 * np.exp(-s * delays[name][1]) for name in line_fit.PARTS])
    nominal = {name: (sum(delays[name]) / 2, 0.3) for name in line_fit.PARTS}
    slopes = line_fit.fit_stages_supply(low, high, nominal, (-0.03, 0.03))
    assert slopes["stage"]["delay_per_volt"] == pytest.approx(-4e-12 / 0.06 / 280e-12, rel=1e-3)
    assert slopes["last"]["delay_per_volt"] == pytest.approx(-2e-12 / 0.06 / 257e-12, rel=1e-3)
    assert slopes["first"]["gain_per_volt"] == pytest.approx(0.0, abs=1e-9)


def test_operating_points():
    text = "".join(f"operating_point {name} port_v 0.5 vbp_v 1.1 trim_v 1.2\n" for name in line_fit.PARTS)
    assert line_fit.operating_points("banner\n" + text)["last"] == [0.5, 1.1, 1.2]
    with pytest.raises(InputError):
        line_fit.operating_points(text.replace("last", "third"))
    with pytest.raises(InputError):
        line_fit.operating_points(text + text)


# the taps

def test_tap_delays_add(tmp_path):
    write_line(tmp_path / "line.txt", (4, 4, 4, 4))
    taps = line_fit.read_taps(tmp_path / "line.txt")
    steps = [taps[1][0]] + [taps[k][0] - taps[k - 1][0] for k in (2, 3, 4)]
    assert steps[1] == pytest.approx(steps[2], rel=1e-6)
    assert steps[3] < steps[2]
    gains = {name: abs(np.interp(model_fit.LOW, SWEEP, section(4, PARTS[name])[1])) for name in PARTS}
    assert taps[4][1] == pytest.approx(gains["first"] * gains["stage"] ** 2 * gains["last"], rel=1e-3)


def test_worst_tap_error():
    transistor = {"4444": {tap: (200e-12 * tap, 0.3) for tap in line_fit.TAPS}}
    model = {"4444": {tap: (200e-12 * tap, 0.3) for tap in line_fit.TAPS}}
    model["4444"][3] = (600e-12 * 1.02, 0.3)
    model["4444"][4] = (800e-12 * 0.99, 0.3)
    assert line_fit.worst_tap_error(transistor, model, [(4, 4, 4, 4)]) == (pytest.approx(2.0), "4444", 3)
    with pytest.raises(InputError):
        line_fit.worst_tap_error(transistor, model, [(0, 0, 0, 0)])


def test_model_log_read():
    text = "".join(f"model codes 2516 tap {tap} delay_ps {200.0 * tap} gain 0.3 line_delay_ps 1 line_gain 1\n"
                   for tap in line_fit.TAPS)
    figures = line_fit.parse_model(text, [(2, 5, 1, 6)])
    assert figures["2516"][4][0] == pytest.approx(800e-12)
    with pytest.raises(InputError):
        line_fit.parse_model(text.replace("tap 4", "tap 5"), [(2, 5, 1, 6)])


def test_parameters_need_every_part():
    fits = {name: {key: 1.0 for _, key in line_fit.SECTION_KEYS} for name in line_fit.PARTS}
    text = line_fit.parameter_list(BANK, fits, 1.8)
    assert ".LAST_TAU_FIXED(" in text and ".R_SHIFT(" in text and ".WAKE_DEAD(0" in text
    del fits["last"]["gain_per_volt"]
    with pytest.raises(InputError):
        line_fit.parameter_list(BANK, fits, 1.8)


def test_code_lists():
    sets = [(4, 4, 4, 4), (2, 5, 1, 6)]
    assert line_fit.code_lists(sets).splitlines() == [
        "set sets = ( 1 2 )", "set code1 = ( 4 2 )", "set code2 = ( 4 5 )",
        "set code3 = ( 4 1 )", "set code4 = ( 4 6 )"]
    assert line_fit.code_calls(sets) == "measure_codes(4, 4, 4, 4);\nmeasure_codes(2, 5, 1, 6);\n"


# the line model in Icarus against the line it was fitted to

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_follows_the_line(tmp_path, monkeypatch):
    codes = (2, 5, 1, 6)
    write_stages(tmp_path)
    fits = fitted(tmp_path)
    for name in line_fit.PARTS:
        fits[name].update(delay_per_volt=0.0, gain_per_volt=0.0)
    monkeypatch.setattr(line_model_bench, "SETS", (codes,))
    model = line_model_bench.run_model(tmp_path, BANK, fits, 1.8)["2516"]

    write_line(tmp_path / "line.txt", codes)
    transistor = line_fit.read_taps(tmp_path / "line.txt")
    for tap in line_fit.TAPS:
        assert model[tap][0] == pytest.approx(transistor[tap][0], rel=0.005), tap
        assert model[tap][1] == pytest.approx(transistor[tap][1], rel=0.005), tap


def test_bench_needs_the_signoff_environment(run_script, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    result = run_script(ROOT / "measure" / "line_model_bench.py", folder=tmp_path)
    assert "SIGNOFF_HEADER" in fails(result)
