"""measure/group_delay.py against the analytic delay of the Pade all-pass section."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import group_delay  # noqa: E402
import wrdata  # noqa: E402
from conftest import fails, figures  # noqa: E402

SCRIPT = ROOT / "measure" / "group_delay.py"
GM = 4.6e-3
INDUCTANCE = 16e-9
CAP = 115e-15
SWEEP = 10 ** np.arange(7, np.log10(3e9), 0.01)
BAND = np.linspace(0.1e9, 1.5e9, 20001)


def response(freq, gm=GM, inductance=INDUCTANCE, cap=CAP):
    s = 2j * np.pi * freq
    lc = inductance * cap
    return (s**2 * lc - s * gm * inductance + 1) / (s**2 * lc + s * gm * inductance + 1)


def delay(freq, gm=GM, inductance=INDUCTANCE, cap=CAP):
    w = 2 * np.pi * freq
    lc = inductance * cap
    return 2 * inductance * gm * (1 + lc * w**2) / ((1 - lc * w**2) ** 2 + (gm * inductance * w) ** 2)


def variation_pct(**section):
    values = delay(BAND, **section)
    return 100 * np.ptp(values) / values[0]


def write_ac(path, h, freq=SWEEP):
    wrdata.write(path, ["frequency", "real(h)", "imag(h)"], [freq, h.real, h.imag])


def write_codes(folder, sections, tilt_db=None):
    for code, section in enumerate(sections):
        h = response(SWEEP, **section)
        if tilt_db is not None:
            h = h * 10 ** (tilt_db[code] / 20 * np.log10(SWEEP / 0.1e9) / np.log10(15))
        write_ac(folder / f"ac_code{code}.txt", h)


@pytest.fixture
def run(run_script):
    def call(*args, env_dir=None):
        return run_script(SCRIPT, *args, folder=env_dir)
    return call




NOMINAL = [dict(inductance=value * 1e-9) for value in (10, 11.4, 12.9, 14.5, 16, 17.8, 19.7, 21.7)]


# nominal sweep of the eight codes

def test_all_codes_match_formula(tmp_path, run):
    write_codes(tmp_path, NOMINAL)
    result = figures(run("ac", "--dir", tmp_path))
    expected = [delay(0.1e9, **section) * 1e12 for section in NOMINAL]

    names = ["gd_lf_code4_ps", "gd_var_code4_pct", "gd_var_worst_pct", "ripple_worst_db",
             "step_min_ps", "span"]
    names += [f"gd_lf_code{code}_ps" for code in (0, 1, 2, 3, 5, 6, 7)]
    names += [f"gd_var_code{code}_pct" for code in (0, 1, 2, 3, 5, 6, 7)]
    assert list(result) == names + ["gain_lf_code4_db"]

    # a missing 2*pi or a flipped sign lands far outside these tolerances
    assert result["gd_lf_code4_ps"] == pytest.approx(147.2056, rel=1e-4)
    for code in range(8):
        assert result[f"gd_lf_code{code}_ps"] == pytest.approx(expected[code], rel=0.005)
        assert result[f"gd_var_code{code}_pct"] == pytest.approx(variation_pct(**NOMINAL[code]), rel=0.005)
    assert result["span"] == pytest.approx(expected[7] / expected[0], rel=0.005)
    assert result["step_min_ps"] == pytest.approx(expected[1] - expected[0], rel=0.005)
    assert abs(result["ripple_worst_db"]) < 1e-6
    assert abs(result["gain_lf_code4_db"]) < 1e-6


def test_delay_in_band_matches_formula():
    measured = group_delay.group_delay(SWEEP, response(SWEEP))
    band = (SWEEP >= 0.1e9) & (SWEEP <= 1.5e9)
    np.testing.assert_allclose(measured[band], delay(SWEEP[band]), rtol=0.005)


def test_inverted_output_gives_same_delay(tmp_path, run):
    write_ac(tmp_path / "ac_code4.txt", -response(SWEEP))
    result = figures(run("delay4", "--dir", tmp_path))
    assert list(result) == ["gd_lf_ps"]
    assert result["gd_lf_ps"] == pytest.approx(delay(0.1e9) * 1e12, rel=0.005)


def test_gain_at_low_frequency(tmp_path, run):
    for code in range(8):
        write_ac(tmp_path / f"ac_code{code}.txt", 0.5 * response(SWEEP, **NOMINAL[code]))
    result = figures(run("ac", "--dir", tmp_path))
    assert result["gain_lf_code4_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-5)


def test_ngspice_table(tmp_path, run):
    # the same section as an s_xfer block, so the real wrdata layout is read
    w0 = 1 / np.sqrt(INDUCTANCE * CAP)
    damping = GM * INDUCTANCE * w0
    deck = f"""all-pass section for the group delay extractor
v1 in 0 dc 0 ac 1
a1 in out section
.model section s_xfer(num_coeff=[1 {-damping:.17g} 1] den_coeff=[1 {damping:.17g} 1] denormalized_freq={w0:.17g})
r1 out 0 1k
.control
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 3g
let h = v(out)/v(in)
wrdata ac_code4.txt real(h) imag(h)
.endc
.end
"""
    (tmp_path / "section.cir").write_text(deck)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", "section.cir"], cwd=tmp_path, capture_output=True, check=True)
    result = figures(run("delay4", "--dir", tmp_path))
    assert result["gd_lf_ps"] == pytest.approx(delay(0.1e9) * 1e12, rel=0.005)


# worst and smallest, in both orders

def spread(first, last):
    sections = [dict(NOMINAL[code]) for code in range(8)]
    sections[0].update(first)
    sections[7].update(last)
    return sections


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_variation_picked(tmp_path, worst, run):
    # the lower gm raises Q, so that code's delay peaks more
    sections = spread(dict(gm=3.2e-3), dict(gm=4.0e-3)) if worst == 0 else \
        spread(dict(gm=4.0e-3), dict(gm=3.2e-3))
    write_codes(tmp_path, sections)
    result = figures(run("ac", "--dir", tmp_path))
    expected = [variation_pct(**section) for section in sections]
    assert int(np.argmax(expected)) == worst
    assert sorted(expected)[-1] - sorted(expected)[-2] > 1
    assert result["gd_var_worst_pct"] == pytest.approx(expected[worst], rel=0.005)
    assert result["gd_var_worst_pct"] == result[f"gd_var_code{worst}_pct"]


@pytest.mark.parametrize("worst", [0, 7])
def test_worst_ripple_picked(tmp_path, worst, run):
    tilt = [0.4, -0.3, 0.2, 0.1, -0.5, 0.3, 0.2, -0.6]
    tilt[worst] = -1.7 if worst == 0 else 1.3
    tilt[7 - worst] = 0.9
    write_codes(tmp_path, NOMINAL, tilt_db=tilt)
    result = figures(run("ac", "--dir", tmp_path))
    assert result["ripple_worst_db"] == pytest.approx(abs(tilt[worst]), abs=1e-4)


@pytest.mark.parametrize("inductances, smallest", [
    ((10, 11.2, 12.6, 14.2, 16, 18, 20.2, 22.6), 0),
    ((10, 12.4, 14.6, 16.6, 18.4, 20, 21.4, 22.6), 6),
    ((10, 11.5, 13, 14.5, 16, 15.2, 17, 19), 4),
])
def test_smallest_step_picked(tmp_path, inductances, smallest, run):
    sections = [dict(inductance=value * 1e-9) for value in inductances]
    write_codes(tmp_path, sections)
    result = figures(run("ac", "--dir", tmp_path))
    expected = np.diff([delay(0.1e9, **section) * 1e12 for section in sections])
    assert int(np.argmin(expected)) == smallest
    assert result["step_min_ps"] == pytest.approx(expected[smallest], rel=0.005)
    assert result["span"] == pytest.approx(inductances[7] / inductances[0], rel=0.005)


# run folder

def test_run_folder_from_environment(tmp_path, run):
    write_ac(tmp_path / "ac_code4.txt", response(SWEEP))
    assert "gd_lf_ps" in figures(run("delay4", env_dir=tmp_path))


@pytest.mark.parametrize("before", [True, False])
def test_dir_option_overrides_environment(tmp_path, before, run):
    good = tmp_path / "good"
    good.mkdir()
    write_ac(good / "ac_code4.txt", response(SWEEP))
    args = ["--dir", good, "delay4"] if before else ["delay4", "--dir", good]
    assert "gd_lf_ps" in figures(run(*args, env_dir=tmp_path))


def test_no_run_folder_fails(run):
    fails(run("delay4"))


# bad input

def test_cut_row_reported(tmp_path, run):
    write_ac(tmp_path / "ac_code4.txt", response(SWEEP))
    path = tmp_path / "ac_code4.txt"
    path.write_text(path.read_text()[:-1])
    assert "truncated" in fails(run("delay4", "--dir", tmp_path))


def test_missing_code_fails(tmp_path, run):
    write_codes(tmp_path, NOMINAL)
    (tmp_path / "ac_code3.txt").unlink()
    assert "ac_code3.txt" in fails(run("ac", "--dir", tmp_path))


def good_text():
    h = response(SWEEP)
    rows = "".join(f"{f: .8e} {v.real: .8e} {v.imag: .8e} \n" for f, v in zip(SWEEP, h))
    return " frequency       real(h)         imag(h)        \n" + rows


def cut_mid_row(text):
    return text[:-12]


def few_rows(text):
    return "\n".join(text.splitlines()[:3]) + "\n"


def replace_field(text, new):
    lines = text.splitlines()
    fields = lines[90].split()
    fields[2] = new
    lines[90] = " ".join(fields)
    return "\n".join(lines) + "\n"


def swap_rows(text):
    lines = text.splitlines()
    lines[50], lines[51] = lines[51], lines[50]
    return "\n".join(lines) + "\n"


def sweep_text(freq):
    h = response(freq)
    rows = "".join(f"{f: .8e} {v.real: .8e} {v.imag: .8e} \n" for f, v in zip(freq, h))
    return " frequency       real(h)         imag(h)        \n" + rows


@pytest.mark.parametrize("garble", [
    lambda text: "",
    cut_mid_row,
    few_rows,
    lambda text: replace_field(text, "abc"),
    lambda text: replace_field(text, "nan"),
    lambda text: replace_field(text, "1.2e-0x"),
    lambda text: text.replace("frequency", "time", 1),
    lambda text: text.replace("imag(h)", "", 1),
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("\n", "\n\n", 1),
    swap_rows,
    lambda text: sweep_text(10 ** np.arange(8, np.log10(1.5e9), 0.01)),
    lambda text: sweep_text(10 ** np.arange(7, np.log10(3e9), 0.2)),
], ids=["empty", "cut_mid_row", "few_rows", "text_field", "nan", "bad_exponent", "wrong_first_column",
        "short_header", "no_header", "blank_line", "not_rising", "narrow_sweep", "sparse_sweep"])
def test_bad_table_fails(tmp_path, garble, run):
    text = good_text()
    write_ac(tmp_path / "ac_code4.txt", response(SWEEP))
    assert (tmp_path / "ac_code4.txt").read_text() == text
    (tmp_path / "ac_code4.txt").write_text(garble(text))
    fails(run("delay4", "--dir", tmp_path))


def test_runs_as_a_command(tmp_path):
    write_ac(tmp_path / "ac_code4.txt", response(SWEEP))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, str(SCRIPT), "delay4"]
    good = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    assert good.returncode == 0, good.stderr
    assert good.stdout == "gd_lf_ps = 147.206\n"

    (tmp_path / "ac_code4.txt").write_text(" frequency       real(h)         imag(h)\n")
    fails(subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env))


def test_phase_jump_fails(tmp_path, run):
    # a delay of 20 ns turns the phase by over 90 degrees between points near 1.6 GHz
    h = np.exp(-2j * np.pi * SWEEP * 20e-9)
    write_ac(tmp_path / "ac_code4.txt", h)
    assert "90 degrees" in fails(run("delay4", "--dir", tmp_path))
