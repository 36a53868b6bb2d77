"""measure/pulse.py on Gaussian monocycles with a known delay and shape."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import wrdata  # noqa: E402
from conftest import fails, figures  # noqa: E402

SCRIPT = ROOT / "measure" / "pulse.py"
PS = 1e-12
SIGMA = 200 * PS
CENTRE = 2000 * PS
NAMES = ["time", "v(src)", "v(outp,outn)"]


def monocycle(time):
    x = (time - CENTRE) / SIGMA
    return -0.1 * x * np.exp(-0.5 * x**2)


def sample_times(end=6000 * PS, seed=3):
    # uneven steps of 2 to 8 ps, as a transient with a step control would write
    steps = np.random.default_rng(seed).uniform(2 * PS, 8 * PS, int(end / (2 * PS)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def write_pulse(path, output, time=None):
    time = sample_times() if time is None else time
    wrdata.write(path, NAMES, [time, monocycle(time), output(time)])


def copy(delay, gain=0.6, offset=5e-3):
    return lambda t: gain * monocycle(t - delay) + offset


def echo(delay, gain=0.6, second=0.8, spacing=500 * PS):
    # the copy and a second, later one, so the shape is no longer the source's
    return lambda t: gain * (monocycle(t - delay) + second * monocycle(t - delay - spacing))


def write_codes(folder, outputs):
    for code, output in outputs.items():
        write_pulse(folder / f"pulse_code{code}.txt", output)


@pytest.fixture
def run(run_script):
    def call(folder):
        return run_script(SCRIPT, folder=folder)
    return call




# delay and fidelity

def test_delayed_copies(tmp_path, run):
    write_codes(tmp_path, {0: copy(140.125 * PS), 4: copy(200.375 * PS, gain=0.3), 7: copy(271.625 * PS)})
    result = figures(run(tmp_path))
    assert list(result) == ["delay_ps", "fidelity", "delay_code0_ps", "delay_code7_ps", "span",
                            "fidelity_code0", "fidelity_code4", "fidelity_code7"]
    # a quarter of the 0.5 ps grid off, so a peak taken without interpolation misses
    assert result["delay_ps"] == pytest.approx(200.375, abs=0.05)
    assert result["delay_code0_ps"] == pytest.approx(140.125, abs=0.05)
    assert result["delay_code7_ps"] == pytest.approx(271.625, abs=0.05)
    assert result["span"] == pytest.approx(271.625 / 140.125, abs=1e-3)
    for code in (0, 4, 7):
        assert result[f"fidelity_code{code}"] == pytest.approx(1, abs=1e-3)
    assert result["fidelity"] == min(result[f"fidelity_code{code}"] for code in (0, 4, 7))


def test_inverted_copy_is_poor(tmp_path, run):
    write_codes(tmp_path, {0: copy(150 * PS), 4: copy(200 * PS, gain=-0.6), 7: copy(250 * PS)})
    result = figures(run(tmp_path))
    assert result["fidelity_code4"] < 0.6
    assert result["fidelity"] == result["fidelity_code4"]


def test_echo_is_poor(tmp_path, run):
    write_codes(tmp_path, {0: copy(150 * PS), 4: echo(200 * PS), 7: copy(250 * PS)})
    result = figures(run(tmp_path))
    assert result["fidelity_code4"] < 0.9
    assert result["fidelity_code0"] > 0.99


@pytest.mark.parametrize("worst", [0, 7])
def test_least_fidelity_picked(tmp_path, run, worst):
    outputs = {0: echo(150 * PS, second=0.5), 4: echo(200 * PS, second=0.2), 7: echo(250 * PS, second=0.3)}
    outputs[7 - worst] = echo(150 * PS, second=0.3)
    outputs[worst] = echo(250 * PS, second=0.7)
    write_codes(tmp_path, outputs)
    result = figures(run(tmp_path))
    others = [result[f"fidelity_code{code}"] for code in (0, 4, 7) if code != worst]
    assert result["fidelity"] == result[f"fidelity_code{worst}"]
    assert result["fidelity"] < min(others) - 0.02


# sweep of the eight codes (pulse_sweep bench)

def test_sweep_of_eight_codes(tmp_path, run_script):
    delays = {code: (140 + 17.25 * code) * PS for code in range(8)}
    write_codes(tmp_path, {code: copy(delay) for code, delay in delays.items()})
    result = figures(run_script(SCRIPT, "--codes", "0,1,2,3,4,5,6,7", folder=tmp_path))
    assert list(result) == [name for code in range(8)
                            for name in (f"delay_code{code}_ps", f"fidelity_code{code}")]
    for code, delay in delays.items():
        assert result[f"delay_code{code}_ps"] == pytest.approx(delay / PS, abs=0.05)
        assert result[f"fidelity_code{code}"] == pytest.approx(1, abs=1e-3)


def test_sweep_missing_code_fails(tmp_path, run_script):
    write_codes(tmp_path, {code: copy(200 * PS) for code in range(7)})
    assert "pulse_code7.txt" in fails(run_script(SCRIPT, "--codes", "0,1,2,3,4,5,6,7", folder=tmp_path))


@pytest.mark.parametrize("codes", ["0,8", "1,1", "a"])
def test_sweep_bad_code_list_fails(tmp_path, run_script, codes):
    write_codes(tmp_path, {code: copy(200 * PS) for code in range(8)})
    result = run_script(SCRIPT, "--codes", codes, folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# bad input

@pytest.mark.parametrize("output", [copy(1300 * PS), copy(-100 * PS)], ids=["late", "early"])
def test_peak_outside_lags_fails(tmp_path, run, output):
    write_codes(tmp_path, {0: copy(150 * PS), 4: output, 7: copy(250 * PS)})
    assert "edge" in fails(run(tmp_path))


def test_missing_code_fails(tmp_path, run):
    write_codes(tmp_path, {0: copy(150 * PS), 4: copy(200 * PS)})
    assert "pulse_code7.txt" in fails(run(tmp_path))


def test_flat_output_fails(tmp_path, run):
    write_codes(tmp_path, {0: copy(150 * PS), 4: lambda t: 0 * t + 0.9, 7: copy(250 * PS)})
    assert "flat" in fails(run(tmp_path))


def test_short_record_fails(tmp_path, run):
    write_codes(tmp_path, {0: copy(150 * PS), 7: copy(250 * PS)})
    write_pulse(tmp_path / "pulse_code4.txt", copy(200 * PS), time=sample_times(end=1500 * PS))
    fails(run(tmp_path))


def test_coarse_step_fails(tmp_path, run):
    write_codes(tmp_path, {0: copy(150 * PS), 7: copy(250 * PS)})
    write_pulse(tmp_path / "pulse_code4.txt", copy(200 * PS), time=np.arange(0, 6000 * PS, 25 * PS))
    assert "20 ps" in fails(run(tmp_path))


def field(text, row, value):
    lines = text.splitlines()
    fields = lines[row].split()
    fields[1] = value
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text[:-5],
    lambda text: "\n".join(text.splitlines()[:3]) + "\n",
    lambda text: "".join(" ".join(line.split()[:2]) + "\n" for line in text.splitlines()),
    lambda text: text.replace("time", "frequency", 1),
    lambda text: field(text, 400, "NaN"),
    lambda text: field(text, 400, "--1.0"),
], ids=["empty", "cut_mid_row", "few_rows", "missing_column", "wrong_first_column", "nan", "text_field"])
def test_bad_pulse_file_fails(tmp_path, run, garble):
    write_codes(tmp_path, {0: copy(150 * PS), 4: copy(200 * PS), 7: copy(250 * PS)})
    path = tmp_path / "pulse_code0.txt"
    path.write_text(garble(path.read_text()))
    assert "pulse_code0.txt" in fails(run(tmp_path))


def test_runs_as_a_command(tmp_path):
    write_codes(tmp_path, {0: copy(150 * PS), 4: copy(200 * PS), 7: copy(250 * PS)})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    good = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("delay_ps = 20")

    (tmp_path / "pulse_code4.txt").write_text("")
    bad = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)
    fails(bad)
