"""measure/line_stage.py on taps of known gain, tilt and delay."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import wrdata  # noqa: E402
from conftest import fails, figures  # noqa: E402

SCRIPT = ROOT / "measure" / "line_stage.py"
SWEEP = 10 ** np.arange(7, np.log10(3e9), 0.01)
TAP1_PS = 200.0
DRIVER_PS = 30.0


def tap_pair(gain_db, tilt_db, code):
    """Tap 1 a pure delay, tap 2 the same section again behind a driver with a gain slope."""
    s = 2j * np.pi * SWEEP
    tap1 = 0.3 * np.exp(-s * TAP1_PS * 1e-12)
    slope = tilt_db * (SWEEP - 0.1e9) / 1.4e9
    stage = 10 ** ((gain_db[code] + slope) / 20) * np.exp(-s * (TAP1_PS + DRIVER_PS) * 1e-12)
    return tap1, tap1 * stage


def write_taps(folder, gain_db, tilt_db=0.0):
    for code in range(8):
        for name, h in zip(("tap1", "tap2"), tap_pair(gain_db, tilt_db, code)):
            wrdata.write(folder / f"{name}_code{code}.txt", ["frequency", "real(h)", "imag(h)"],
                         [SWEEP, h.real, h.imag])


@pytest.fixture
def run(run_script):
    return lambda folder, *args: run_script(SCRIPT, *args, folder=folder)


def test_gain_flatness_and_delay(tmp_path, run):
    gain_db = [0.1 * code - 0.4 for code in range(8)]
    write_taps(tmp_path, gain_db, tilt_db=-0.6)
    values = figures(run(tmp_path))
    assert values["stage_gain_lf_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["stage_gain_spread_db"] == pytest.approx(0.4, abs=1e-6)
    assert values["stage_flat_db"] == pytest.approx(0.6, abs=1e-3)
    assert values["tap1_ripple_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["tap2_ripple_db"] == pytest.approx(0.6, abs=1e-3)
    assert values["driver_delay_ps"] == pytest.approx(DRIVER_PS, abs=0.1)


def test_per_code_figures(tmp_path, run):
    write_taps(tmp_path, [0.0] * 8)
    values = figures(run(tmp_path, "--codes"))
    assert values["stage_gain_lf_code7_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["stage_flat_code0_db"] == pytest.approx(0.0, abs=1e-6)


def test_taps_on_different_sweeps(tmp_path, run):
    write_taps(tmp_path, [0.0] * 8)
    h = tap_pair([0.0] * 8, 0.0, 3)[1][::2]
    wrdata.write(tmp_path / "tap2_code3.txt", ["frequency", "real(h)", "imag(h)"],
                 [SWEEP[::2], h.real, h.imag])
    assert "different frequencies" in fails(run(tmp_path))


def test_missing_tap(tmp_path, run):
    write_taps(tmp_path, [0.0] * 8)
    (tmp_path / "tap1_code5.txt").unlink()
    assert "missing" in fails(run(tmp_path))
