"""measure/wake.py on sines with a known delay profile."""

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

SCRIPT = ROOT / "measure" / "wake.py"
FREQ = 1e9
NS = 1e-9
PS = 1e-12
WAKE = 50 * NS
FINAL = 200 * PS
NAMES = ["time", "v(inp,inn)", "v(outp,outn)", "v(ready)"]


def settling(start=320 * PS, tau=40 * NS, since=WAKE):
    return lambda t: FINAL + (start - FINAL) * np.exp(-np.clip(t - since, 0, None) / tau)


def bump(centre, height, width=5 * NS):
    return lambda t: height * np.exp(-0.5 * ((t - centre) / width) ** 2)


def alive(on=WAKE + 20 * NS, tau=2 * NS):
    return lambda t: 0.15 * (1 - np.exp(-np.clip(t - on, 0, None) / tau))


def write_record(path, end, delay, amplitude, ready_at, step=20 * PS):
    time = np.arange(0, end + step / 2, step)
    vin = 0.2 * np.sin(2 * np.pi * FREQ * time)

    # the dead output is noise, which crosses zero at random
    noise = 1e-6 * np.random.default_rng(1).standard_normal(len(time))
    vout = amplitude(time) * np.sin(2 * np.pi * FREQ * (time - delay(time))) + noise
    ready = 1.8 * np.clip((time - ready_at) / NS, 0, 1)
    wrdata.write(path, NAMES, [time, vin, vout, ready])


def crossing_delays(delay, start, stop):
    """Output crossing times and their delays, from the profile itself."""
    cycle = np.arange(np.ceil(start * FREQ), np.floor(stop * FREQ))
    times = cycle / FREQ + delay(cycle / FREQ)
    for _ in range(30):
        times = cycle / FREQ + delay(times)
    return times, delay(times)


def expected_wake(delay, end=600 * NS):
    times, delays = crossing_delays(delay, WAKE, end - NS)
    outside = np.abs(delays - FINAL) > 0.05 * FINAL
    return (times[outside].max() - WAKE) / NS


@pytest.fixture
def run(run_script):
    def call(*args, folder=None):
        return run_script(SCRIPT, *args, folder=folder)
    return call




def wakeup(run, folder, freq=FREQ):
    return run("wakeup", "--wake-ns", WAKE / NS, "--freq", freq, folder=folder)


def startup(run, folder):
    return run("startup", "--freq", FREQ, "--ramp-end-ns", 1000, folder=folder)


# wakeup

@pytest.mark.parametrize("start", [320 * PS, 90 * PS])
def test_settling_from_either_side(tmp_path, start, run):
    delay = settling(start)
    write_record(tmp_path / "wake.txt", 600 * NS, delay, alive(), ready_at=200 * NS)
    result = figures(wakeup(run, tmp_path))
    assert list(result) == ["t_wake_ns", "t_ready_ns", "ready_margin_ns", "delay_final_ps"]
    assert result["t_wake_ns"] == pytest.approx(expected_wake(delay), abs=0.05)
    assert 60 < result["t_wake_ns"] < 150
    assert result["t_ready_ns"] == pytest.approx(150.5, abs=0.01)
    assert result["delay_final_ps"] == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("ready_at", [300 * NS, 100 * NS])
def test_ready_margin_either_sign(tmp_path, ready_at, run):
    delay = settling()
    write_record(tmp_path / "wake.txt", 600 * NS, delay, alive(), ready_at=ready_at)
    result = figures(wakeup(run, tmp_path))
    expected = (ready_at - WAKE) / NS + 0.5 - expected_wake(delay)
    assert result["ready_margin_ns"] == pytest.approx(expected, abs=0.05)
    assert (result["ready_margin_ns"] > 0) == (ready_at > 200 * NS)


def test_late_wander_is_caught(tmp_path, run):
    settle = settling()
    wander = bump(400 * NS, 25 * PS)
    delay = lambda t: settle(t) + wander(t)  # noqa: E731
    write_record(tmp_path / "wake.txt", 600 * NS, delay, alive(), ready_at=200 * NS)
    result = figures(wakeup(run, tmp_path))
    assert result["t_wake_ns"] == pytest.approx(expected_wake(delay), abs=0.05)
    assert result["t_wake_ns"] > 350


@pytest.mark.parametrize("heights", [(40 * PS, -15 * PS), (-15 * PS, 40 * PS)])
def test_last_of_two_excursions(tmp_path, heights, run):
    settle = settling()
    first, second = bump(250 * NS, heights[0]), bump(400 * NS, heights[1])
    delay = lambda t: settle(t) + first(t) + second(t)  # noqa: E731
    write_record(tmp_path / "wake.txt", 600 * NS, delay, alive(), ready_at=200 * NS)
    result = figures(wakeup(run, tmp_path))
    assert result["t_wake_ns"] == pytest.approx(expected_wake(delay), abs=0.05)
    assert result["t_wake_ns"] > 350


@pytest.mark.parametrize("tau", [300 * NS, 250 * NS])
def test_record_too_short_is_refused(tmp_path, tau, run):
    # slow samples whose delay still moves by 1.4% and 1.2% across the last 50 ns
    write_record(tmp_path / "wake.txt", 600 * NS, settling(start=400 * PS, tau=tau), alive(),
                 ready_at=200 * NS)
    assert "record ends before it settles" in fails(wakeup(run, tmp_path))


def test_settled_tail_is_accepted(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(start=400 * PS, tau=60 * NS), alive(),
                 ready_at=200 * NS)
    assert figures(wakeup(run, tmp_path))["t_wake_ns"] > 0


def test_dead_output_counts_as_outside(tmp_path, run):
    # the output drops out for three cycles at 350 ns with the delay long settled
    def amplitude(t):
        return np.where((t > 350 * NS) & (t < 353 * NS), 0.0, alive()(t))

    write_record(tmp_path / "wake.txt", 600 * NS, settling(), amplitude, ready_at=200 * NS)
    result = figures(wakeup(run, tmp_path))
    assert result["t_wake_ns"] == pytest.approx(353 - 50, abs=1.0)


def test_late_output_counts_as_outside(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, lambda t: FINAL + 0 * t,
                 alive(on=130 * NS, tau=0.1 * NS), ready_at=200 * NS)
    result = figures(wakeup(run, tmp_path))
    assert result["t_wake_ns"] == pytest.approx(80, abs=1.0)


def test_first_rise_of_ready(tmp_path, run):
    # ready pulses at 150 ns, drops, and rises for good at 250 ns
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=150 * NS)
    path = tmp_path / "wake.txt"
    time, vin, vout, ready = wrdata.read(path, "time", 4).T
    ready = np.where((time > 170 * NS) & (time < 250 * NS), 0.0, ready)
    wrdata.write(path, NAMES, [time, vin, vout, ready])
    assert figures(wakeup(run, tmp_path))["t_ready_ns"] == pytest.approx(100.5, abs=0.01)


def test_ready_must_rise(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=1e-6)
    assert "ready" in fails(wakeup(run, tmp_path))


def test_ready_high_before_wake_fails(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=10 * NS)
    assert "ready" in fails(wakeup(run, tmp_path))


def test_output_dead_at_the_end_fails(tmp_path, run):
    def amplitude(t):
        return np.where(t > 560 * NS, 0.0, alive()(t))

    write_record(tmp_path / "wake.txt", 600 * NS, settling(), amplitude, ready_at=200 * NS)
    fails(wakeup(run, tmp_path))


def test_no_wake_up_seen_fails(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, lambda t: FINAL + 0 * t, alive(on=0), ready_at=200 * NS)
    fails(wakeup(run, tmp_path))


def test_wrong_source_frequency_fails(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=200 * NS)
    assert "period" in fails(wakeup(run, tmp_path, freq=2e9))


@pytest.fixture(scope="module")
def good_wake(tmp_path_factory):
    path = tmp_path_factory.mktemp("good") / "wake.txt"
    write_record(path, 600 * NS, settling(), alive(), ready_at=200 * NS)
    return path.read_text()


def drop_column(text):
    return "".join(" ".join(line.split()[:3]) + "\n" for line in text.splitlines())


def field(text, row, value):
    lines = text.splitlines()
    fields = lines[row].split()
    fields[2] = value
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text[:-7],
    lambda text: "\n".join(text.splitlines()[:3]) + "\n",
    drop_column,
    lambda text: text.replace("time", "frequency", 1),
    lambda text: text.split("\n", 1)[1],
    lambda text: field(text, 30000, "nan"),
    lambda text: field(text, 30000, "0.1x"),
], ids=["empty", "cut_mid_row", "few_rows", "missing_column", "wrong_first_column", "no_header",
        "nan", "text_field"])
def test_bad_wake_file_fails(tmp_path, good_wake, garble, run):
    (tmp_path / "wake.txt").write_text(garble(good_wake))
    fails(wakeup(run, tmp_path))


def test_missing_file_fails(tmp_path, run):
    assert "wake.txt" in fails(wakeup(run, tmp_path))


# startup

def startup_delay(sign):
    return lambda t: FINAL + sign * 100 * PS * np.exp(-np.clip(t - 1000 * NS, 0, None) / (200 * NS))


def window_mean(delay, start, stop):
    times, delays = crossing_delays(delay, start - NS, stop + NS)
    return delays[(times >= start) & (times <= stop)].mean()


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_error_either_side(tmp_path, sign, run):
    delay = startup_delay(sign)
    write_record(tmp_path / "startup.txt", 1700 * NS, delay, alive(on=900 * NS), ready_at=1150 * NS)
    result = figures(startup(run, tmp_path))
    assert list(result) == ["delay_err_pct", "t_ready_ns"]
    early = window_mean(delay, 1300 * NS, 1350 * NS)
    late = window_mean(delay, 1550 * NS, 1600 * NS)
    # 0.005 % of 200 ps is 10 fs, about the error of interpolating crossings on a 20 ps step
    assert result["delay_err_pct"] == pytest.approx(100 * abs(early - late) / late, abs=0.005)
    assert 5 < result["delay_err_pct"] < 10
    assert result["t_ready_ns"] == pytest.approx(150.5, abs=0.01)


def test_startup_ready_during_ramp(tmp_path, run):
    write_record(tmp_path / "startup.txt", 1700 * NS, startup_delay(1), alive(on=900 * NS), ready_at=700 * NS)
    assert figures(startup(run, tmp_path))["t_ready_ns"] == pytest.approx(-299.5, abs=0.01)


def test_startup_dead_window_fails(tmp_path, run):
    def amplitude(t):
        return np.where((t > 1290 * NS) & (t < 1360 * NS), 0.0, alive(on=900 * NS)(t))

    write_record(tmp_path / "startup.txt", 1700 * NS, startup_delay(1), amplitude, ready_at=1150 * NS)
    assert "1300" in fails(startup(run, tmp_path))


def test_startup_short_record_fails(tmp_path, run):
    write_record(tmp_path / "startup.txt", 1580 * NS, startup_delay(1), alive(on=900 * NS), ready_at=1150 * NS)
    assert "1600" in fails(startup(run, tmp_path))


def test_runs_as_a_command(tmp_path):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=200 * NS)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, str(SCRIPT), "wakeup", "--wake-ns", "50", "--freq", "1e9"]
    good = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("t_wake_ns = ")

    (tmp_path / "wake.txt").unlink()
    fails(subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env))
