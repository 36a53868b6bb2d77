"""measure/line_ac.py on taps made of pure delays and gains, whose figures are known exactly."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import wrdata  # noqa: E402
from conftest import fails, figures  # noqa: E402

SCRIPT = ROOT / "measure" / "line_ac.py"
SWEEP = 10 ** np.arange(7, np.log10(3e9), 0.01)
NARROW = np.linspace(90e6, 110e6, 21)


def tap(freq, delay, gain_db, tilt_db=0.0):
    """A tap of constant delay whose gain moves by tilt_db from 0.1 to 1.5 GHz."""
    slope = tilt_db * np.log10(freq / 0.1e9) / np.log10(15)
    return 10 ** ((gain_db + slope) / 20) * np.exp(-2j * np.pi * freq * delay)


def write_line(folder, delays, gains, tilts=(0, 0, 0, 0), code_delay=0.0):
    for code in range(8):
        columns = [SWEEP]
        names = ["frequency"]
        for k in range(4):
            h = tap(SWEEP, delays[k] + (k + 1) * code * code_delay, gains[k], tilts[k])
            columns += [h.real, h.imag]
            names += [f"real(h{k + 1})", f"imag(h{k + 1})"]
        wrdata.write(folder / f"line_code{code}.txt", names, columns)


@pytest.fixture
def run(run_script):
    def call(*args, env_dir=None):
        return run_script(SCRIPT, *args, folder=env_dir)
    return call


def test_tap_scaling_gains_and_stages(tmp_path, run):
    write_line(tmp_path, [200e-12, 420e-12, 600e-12, 800e-12], [-10, -10.2, -9.9, -10.5],
               tilts=(0.5, 0.9, 1.2, 1.8))
    out = figures(run("ac", env_dir=tmp_path))
    assert out["tap1_gd_lf_code4_ps"] == pytest.approx(200, abs=0.01)
    assert out["tap4_gd_lf_code4_ps"] == pytest.approx(800, abs=0.01)
    assert out["tap_scale_err_pct"] == pytest.approx(5.0, abs=1e-3)
    assert out["tap_gain_spread_db"] == pytest.approx(0.6, abs=1e-6)
    assert out["stage_gain_worst_db"] == pytest.approx(-0.6, abs=1e-6)
    assert out["stage_flat_worst_db"] == pytest.approx(0.6, abs=1e-3)
    assert out["tap4_ripple_worst_db"] == pytest.approx(1.8, abs=1e-3)
    assert out["tap4_gd_var_worst_pct"] == pytest.approx(0, abs=1e-3)


def test_missing_code_fails(tmp_path, run):
    write_line(tmp_path, [200e-12, 400e-12, 600e-12, 800e-12], [-10] * 4)
    (tmp_path / "line_code5.txt").unlink()
    assert "line_code5.txt: missing" in fails(run("ac", env_dir=tmp_path))


def write_steps(folder, steps_ps):
    for section in range(1, 5):
        for code in range(8):
            delay = 800e-12 + code * steps_ps[section - 1] * 1e-12
            h = np.exp(-2j * np.pi * NARROW * delay)
            wrdata.write(folder / f"steps_section{section}_code{code}.txt",
                         ["frequency", "real(h4)", "imag(h4)"], [NARROW, h.real, h.imag])


def test_steps_take_the_smallest_section(tmp_path, run):
    write_steps(tmp_path, [5, 4, 3.5, 6])
    out = figures(run("steps", env_dir=tmp_path))
    assert out["step_min_ps"] == pytest.approx(3.5, abs=1e-3)
    assert out["step_min_section2_ps"] == pytest.approx(4, abs=1e-3)


def test_narrow_sweep_must_cross_the_low_frequency(tmp_path, run):
    freq = np.linspace(120e6, 140e6, 21)
    h = np.exp(-2j * np.pi * freq * 800e-12)
    wrdata.write(tmp_path / "delay4_tap4.txt", ["frequency", "real(h4)", "imag(h4)"], [freq, h.real, h.imag])
    assert "does not rise across" in fails(run("delay4", env_dir=tmp_path))
