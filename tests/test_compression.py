"""measure/compression.py on sine records through a known cubic compression."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import wrdata  # noqa: E402
from conftest import fails, figures  # noqa: E402

SCRIPT = ROOT / "measure" / "compression.py"
NAMES = ["time", "emf", "out", "trim_p", "trim_n"]
LEVELS_MV = (20, 100, 200, 250, 300, 350, 400, 600, 1000)
GAIN = 0.3
CUBIC = 1.0


def sample_times(end=24e-9, seed=5):
    # uneven steps of 2 to 10 ps, as a transient with a step control would write
    steps = np.random.default_rng(seed).uniform(2e-12, 10e-12, int(end / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def write_records(folder, cubic=CUBIC, trim_slope=0.0, levels=LEVELS_MV):
    time = sample_times()
    for millivolts in levels:
        emf = millivolts * 1e-3 * np.sin(2 * np.pi * 500e6 * time)
        out = GAIN * (emf - cubic * emf**3) + 2e-3
        trim = 1.2 + trim_slope * time + 1e-4 * np.sin(2 * np.pi * 500e6 * time)
        wrdata.write(folder / f"compression_{millivolts}mv.txt", NAMES,
                     [time, emf, out, trim, trim])


@pytest.fixture
def run(run_script):
    def call(folder, *args):
        return run_script(SCRIPT, *args, folder=folder)
    return call


def test_cubic_compression(tmp_path, run):
    write_records(tmp_path)
    result = figures(run(tmp_path))

    # the fundamental of x - a x^3 for x = A sin is A (1 - 3 a A^2 / 4)
    level = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * CUBIC))
    assert result["in_p1db_mvpk"] == pytest.approx(level * 1e3, rel=0.01)
    assert result["in_p1db_dbm"] == pytest.approx(10 * math.log10(level**2 / 800 / 1e-3), abs=0.1)
    small = 20 * math.log10(GAIN * (1 - 0.75 * CUBIC * 0.02**2))
    assert result["gain_small_db"] == pytest.approx(small, abs=1e-3)
    assert result["offset_drift_mv"] < 1e-3
    assert result["trim_drift_mv"] < 1e-3


def test_trim_drift(tmp_path, run):
    # two-cycle means from the record's start (centre 2 ns) and from the window's start, the
    # last whole even count of cycles after 4 ns (centre 10 ns), to the record's end (centre 22 ns)
    write_records(tmp_path, trim_slope=1e5)
    result = figures(run(tmp_path))
    assert result["trim_shift_mv"] == pytest.approx(1e5 * 20e-9 * 1e3, rel=0.02)
    assert result["trim_drift_mv"] == pytest.approx(1e5 * 12e-9 * 1e3, rel=0.02)


def test_no_compression(tmp_path, run):
    write_records(tmp_path, cubic=0.0)
    assert "no 1 dB compression" in fails(run(tmp_path))


def test_too_few_records(tmp_path, run):
    write_records(tmp_path, levels=(20, 100))
    assert "2 compression records" in fails(run(tmp_path))


def test_settling_longer_than_the_record(tmp_path, run):
    write_records(tmp_path)
    assert "fewer than 4 whole cycles" in fails(run(tmp_path, "--settle-ns", "20"))
