"""measure/wake.py, the wakeup bench's log readers and its table, on sines with a known delay profile."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import wake  # noqa: E402
import wake_table  # noqa: E402
import wakeup_bench  # noqa: E402
import wrdata  # noqa: E402
from conftest import fails, figures  # noqa: E402
from wrdata import InputError  # noqa: E402

SCRIPT = ROOT / "measure" / "wake.py"
TABLE = ROOT / "measure" / "wake_table.py"
CASES = ROOT / "tests" / "cases"
FREQ = 1e9
PERIOD = 1 / FREQ
NS = 1e-9
PS = 1e-12
WAKE = 50 * NS
FINAL = 200 * PS
NAMES = ["time", "v(inp,inn)", "v(outp,outn)", "v(ready)"]


def settling(start=320 * PS, tau=40 * NS, since=WAKE):
    return lambda t: FINAL + (start - FINAL) * np.exp(-np.clip(t - since, 0, None) / tau)


def bump(centre, height, width=5 * NS):
    return lambda t: height * np.exp(-0.5 * ((t - centre) / width) ** 2)


def alive(on=WAKE + 20 * NS, tau=2 * NS, size=0.15):
    return lambda t: size * (1 - np.exp(-np.clip(t - on, 0, None) / tau))


def no_offset(t):
    return 0 * t


def write_record(path, end, delay, amplitude, ready_at, step=20 * PS, offset=no_offset, source=0.2):
    time = np.arange(0, end + step / 2, step)
    vin = source * np.sin(2 * np.pi * FREQ * time)

    # the dead output is noise, which crosses zero at random
    noise = 1e-6 * np.random.default_rng(1).standard_normal(len(time))
    vout = amplitude(time) * np.sin(2 * np.pi * FREQ * (time - delay(time))) + offset(time) + noise
    ready = 1.8 * np.clip((time - ready_at) / NS, 0, 1)
    wrdata.write(path, NAMES, [time, vin, vout, ready])


def cycle_delays(delay, end):
    """Each source cycle's phase delay from the profile itself, with the cycle's end time.

    This is the definition, on a fine even grid of the noiseless sine: the phase of the
    output's fundamental against the source's over the cycle. While the delay moves it differs
    from the cycle's mean delay by about a tenth of a picosecond."""
    first = np.arange(1, int(round(end * FREQ)))
    time = (first[:, None] + (np.arange(1000)[None, :] + 0.5) / 1000) * PERIOD
    turn = np.exp(-2j * np.pi * FREQ * time)
    source = (np.sin(2 * np.pi * FREQ * time) * turn).sum(axis=1)
    output = (np.sin(2 * np.pi * FREQ * (time - delay(time))) * turn).sum(axis=1)
    delays = -np.angle(output / source) / (2 * np.pi * FREQ)
    return (first + 1) * PERIOD, delays


def expected_wake(delay, end=600 * NS):
    stops, delays = cycle_delays(delay, end)
    outside = (stops > WAKE + PERIOD) & (np.abs(delays - FINAL) > 0.05 * FINAL)
    return (stops[outside].max() - WAKE) / NS


@pytest.fixture
def run(run_script):
    def call(*args, folder=None):
        return run_script(SCRIPT, *args, folder=folder)
    return call


def wakeup(run, folder, freq=FREQ, ac=FINAL):
    return run("wakeup", "--wake-ns", WAKE / NS, "--freq", freq, "--ac-ps", ac / PS, folder=folder)


def startup(run, folder):
    return run("startup", "--freq", FREQ, "--ramp-end-ns", 1000, folder=folder)


# wakeup

@pytest.mark.parametrize("start", [320 * PS, 90 * PS])
def test_settling_from_either_side(tmp_path, start, run):
    delay = settling(start)
    write_record(tmp_path / "wake.txt", 600 * NS, delay, alive(), ready_at=200 * NS)
    result = figures(wakeup(run, tmp_path))
    assert list(result) == ["t_wake_ns", "t_ready_ns", "ready_margin_ns", "delay_final_ps", "delay_ac_ps",
                            "offset_mv"]
    assert result["t_wake_ns"] == pytest.approx(expected_wake(delay), abs=0.05)
    assert 60 < result["t_wake_ns"] < 150
    assert result["t_ready_ns"] == pytest.approx(150.5, abs=0.01)
    assert result["delay_final_ps"] == pytest.approx(200, abs=0.01)
    assert result["delay_ac_ps"] == 200
    assert result["offset_mv"] == pytest.approx(0, abs=0.001)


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


# output offset

def raw_crossing_delay(path, start):
    """Delay of the first rising output crossing after start, as the old measurement took it."""
    time, vin, vout, _ = wrdata.read(path, "time", 4).T
    source = wake.rising(time, vin)
    output = wake.rising(time, vout)
    cycle = source[source >= start][0]
    return output[output > cycle][0] - cycle


@pytest.mark.parametrize("offset_v", [2e-3, -2e-3])
def test_offset_does_not_move_the_delay(tmp_path, offset_v, run):
    # 2 mV of DC on a 15 mV output moves a raw crossing by about 20 ps at 1 GHz
    path = tmp_path / "wake.txt"
    write_record(path, 600 * NS, settling(), alive(size=15e-3), ready_at=200 * NS,
                 offset=lambda t: offset_v + 0 * t, source=25e-3)
    assert abs(raw_crossing_delay(path, 570 * NS) - FINAL) > 15 * PS
    result = figures(wakeup(run, tmp_path))
    assert result["delay_final_ps"] == pytest.approx(200, abs=0.05)
    assert result["offset_mv"] == pytest.approx(offset_v * 1e3, abs=0.01)


def test_settling_offset_does_not_move_wake(tmp_path, run):
    # the offset settles ten times slower than the delay, as on the mismatch seeds
    delay = settling()
    offset = lambda t: -2.3e-3 * np.exp(-np.clip(t - WAKE, 0, None) / (400 * NS))  # noqa: E731
    write_record(tmp_path / "wake.txt", 600 * NS, delay, alive(size=15e-3), ready_at=200 * NS,
                 offset=offset, source=25e-3)
    result = figures(wakeup(run, tmp_path))
    assert result["t_wake_ns"] == pytest.approx(expected_wake(delay), abs=0.05)
    assert result["offset_mv"] == pytest.approx(-2.3 * np.exp(-525 / 400), abs=0.05)


# final delay against the AC run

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


def slow_drift(t):
    # an integrator drifting a few per cent a microsecond, still 8% high in the last 50 ns
    return settling()(t) + 0.08 * FINAL * np.exp(-(t - 575 * NS) / (1000 * NS))


def test_slow_drift_passes_the_tail_test_alone(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, slow_drift, alive(), ready_at=200 * NS)
    record = wake.Record(tmp_path / "wake.txt", FREQ)
    record.check_drift()
    assert record.final_delay() == pytest.approx(1.08 * FINAL, rel=1e-3)
    assert figures(wakeup(run, tmp_path, ac=1.08 * FINAL))["delay_final_ps"] == pytest.approx(216, abs=0.2)


def test_slow_drift_is_refused_against_ac(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, slow_drift, alive(), ready_at=200 * NS)
    message = fails(wakeup(run, tmp_path))
    assert "not final" in message
    assert "8.00% apart" in message


@pytest.mark.parametrize("ac", [2 * FINAL, FINAL / 2, FINAL * (1 + 1.5 * wake.AGREE)])
def test_final_unlike_ac_is_refused(tmp_path, ac, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=200 * NS)
    assert "not final" in fails(wakeup(run, tmp_path, ac=ac))


def test_final_within_tolerance_is_accepted(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=200 * NS)
    ac = FINAL * (1 + 0.9 * wake.AGREE)
    assert figures(wakeup(run, tmp_path, ac=ac))["delay_ac_ps"] == pytest.approx(ac / PS)


def test_negative_ac_is_refused(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=200 * NS)
    assert "not positive" in fails(wakeup(run, tmp_path, ac=-FINAL))


def test_inverted_output_is_refused(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=200 * NS)
    path = tmp_path / "wake.txt"
    time, vin, vout, ready = wrdata.read(path, "time", 4).T
    wrdata.write(path, NAMES, [time, vin, -vout, ready])
    assert "not final" in fails(wakeup(run, tmp_path))


# dead output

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


def test_output_dead_at_the_end_fails(tmp_path, run):
    def amplitude(t):
        return np.where(t > 560 * NS, 0.0, alive()(t))

    write_record(tmp_path / "wake.txt", 600 * NS, settling(), amplitude, ready_at=200 * NS)
    fails(wakeup(run, tmp_path))


def test_output_dropping_in_the_tail_fails(tmp_path, run):
    def amplitude(t):
        return np.where((t > 580 * NS) & (t < 583 * NS), 0.0, alive()(t))

    write_record(tmp_path / "wake.txt", 600 * NS, settling(), amplitude, ready_at=200 * NS)
    assert "drops out" in fails(wakeup(run, tmp_path))


# ready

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


# bad records

def test_no_wake_up_seen_fails(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, lambda t: FINAL + 0 * t, alive(on=0), ready_at=200 * NS)
    fails(wakeup(run, tmp_path))


def test_wrong_source_frequency_fails(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=200 * NS)
    assert "period" in fails(wakeup(run, tmp_path, freq=2e9))


def test_ac_delay_is_required(tmp_path, run):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=200 * NS)
    assert run("wakeup", "--wake-ns", 50, "--freq", FREQ, folder=tmp_path).returncode != 0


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


# fundamental on uneven steps

def test_offset_cancels_on_uneven_steps():
    # ngspice's steps are uneven, and a constant must still give nothing at the source frequency
    time = np.sort(np.random.default_rng(2).uniform(0, 20 * NS, 3000))
    starts = np.arange(1, 18) * PERIOD + 0.123 * PERIOD
    wave, level = wake.integrals(time, 0.002 + 0 * time, starts, starts + PERIOD, 2 * np.pi * FREQ)
    assert np.abs(wave).max() < 1e-9 * 0.002 * PERIOD
    assert level == pytest.approx(0.002 * PERIOD, rel=1e-9)


# startup

def startup_delay(sign):
    return lambda t: FINAL + sign * 100 * PS * np.exp(-np.clip(t - 1000 * NS, 0, None) / (200 * NS))


def window_mean(delay, start, stop):
    stops, delays = cycle_delays(delay, stop + NS)
    return delays[(stops - PERIOD >= start) & (stops <= stop)].mean()


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_error_either_side(tmp_path, sign, run):
    delay = startup_delay(sign)
    write_record(tmp_path / "startup.txt", 1700 * NS, delay, alive(on=900 * NS), ready_at=1150 * NS)
    result = figures(startup(run, tmp_path))
    assert list(result) == ["delay_err_pct", "t_ready_ns"]
    early = window_mean(delay, 1300 * NS, 1350 * NS)
    late = window_mean(delay, 1550 * NS, 1600 * NS)
    assert result["delay_err_pct"] == pytest.approx(100 * abs(early - late) / late, abs=0.002)
    assert 5 < result["delay_err_pct"] < 10
    assert result["t_ready_ns"] == pytest.approx(150.5, abs=0.01)


def test_startup_ready_during_ramp(tmp_path, run):
    write_record(tmp_path / "startup.txt", 1700 * NS, startup_delay(1), alive(on=900 * NS), ready_at=700 * NS)
    assert figures(startup(run, tmp_path))["t_ready_ns"] == pytest.approx(-299.5, abs=0.01)


@pytest.mark.parametrize("dead", [(1290 * NS, 1360 * NS), (1320 * NS, 1323 * NS)], ids=["whole", "part"])
def test_startup_dead_window_fails(tmp_path, dead, run):
    def amplitude(t):
        return np.where((t > dead[0]) & (t < dead[1]), 0.0, alive(on=900 * NS)(t))

    write_record(tmp_path / "startup.txt", 1700 * NS, startup_delay(1), amplitude, ready_at=1150 * NS)
    assert "1300" in fails(startup(run, tmp_path))


def test_startup_short_record_fails(tmp_path, run):
    write_record(tmp_path / "startup.txt", 1580 * NS, startup_delay(1), alive(on=900 * NS), ready_at=1150 * NS)
    assert "1600" in fails(startup(run, tmp_path))


def test_runs_as_a_command(tmp_path):
    write_record(tmp_path / "wake.txt", 600 * NS, settling(), alive(), ready_at=200 * NS)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, str(SCRIPT), "wakeup", "--wake-ns", "50", "--freq", "1e9", "--ac-ps", "200"]
    good = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("t_wake_ns = ")

    (tmp_path / "wake.txt").unlink()
    fails(subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env))


# wakeup bench: the AC run's and the transient's log lines

AC_LOG = (CASES / "wakeup" / "ac.log").read_text()
TRANSIENT_LOG = (CASES / "wakeup" / "transient.log").read_text()
AC_LINE = "wake_ac freq 1E+09 h_re 0.0946906 h_im -0.285484"


def test_ac_delay_from_the_log():
    expected = -np.arctan2(-0.285484, 0.0946906) / (2 * np.pi * FREQ)
    assert wakeup_bench.ac_delay(AC_LOG) == pytest.approx(expected, rel=1e-12)
    assert 195 * PS < expected < 210 * PS


def test_ac_sign_flip_is_far_from_the_delay():
    flipped = AC_LOG.replace(AC_LINE, "wake_ac freq 1E+09 h_re -0.0946906 h_im 0.285484")
    assert abs(wakeup_bench.ac_delay(flipped) - wakeup_bench.ac_delay(AC_LOG)) == pytest.approx(PERIOD / 2)


def test_trim_gates_from_the_logs():
    assert wakeup_bench.trim_gates(AC_LOG, "wake_ac_op") == {"p": 0.60652, "n": 0.618216}
    assert wakeup_bench.trim_gates(TRANSIENT_LOG, "wake_end") == {"p": 0.606285, "n": 0.61803}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(AC_LINE + "\n", ""),
    lambda text: text.replace(AC_LINE, AC_LINE + "\n" + AC_LINE),
    lambda text: text.replace(AC_LINE, AC_LINE.rsplit(" ", 2)[0]),
    lambda text: text.replace("h_im -0.285484", "h_im nan"),
    lambda text: text.replace("h_re 0.0946906", "h_re 0.09x6906"),
    lambda text: text.replace("freq 1E+09", "freq 2E+09"),
    lambda text: text.replace(AC_LINE, "wake_ac freq 1E+09 h_re 0 h_im 0"),
    lambda text: text[:text.index(AC_LINE)],
], ids=["missing", "twice", "cut", "nan", "text", "wrong_frequency", "no_output", "truncated_log"])
def test_bad_ac_log_fails(garble):
    with pytest.raises(InputError):
        wakeup_bench.ac_delay(garble(AC_LOG))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("wake_end", "wake_start"),
    lambda text: text.replace("trim_n 0.61803", "trim_n"),
    lambda text: text.replace("0.606285", "-"),
    lambda text: text[:text.index("wake_end")],
], ids=["missing", "cut", "garbled", "truncated_log"])
def test_bad_transient_log_fails(garble):
    with pytest.raises(InputError):
        wakeup_bench.trim_gates(garble(TRANSIENT_LOG), "wake_end")


@pytest.mark.parametrize("moved", ["p", "n"])
def test_trim_difference_splits_common_and_difference(moved):
    ac = {"p": 0.62, "n": 0.61}
    transient = {"p": 0.62 + 0.012, "n": 0.61 + 0.012}
    transient[moved] += 0.030
    common, difference = wakeup_bench.trim_difference(transient, ac)
    assert common == pytest.approx(0.027)
    assert difference == pytest.approx(0.030)


def test_trim_difference_in_opposition_has_no_common_part():
    ac = {"p": 0.62, "n": 0.61}
    transient = {"p": 0.62 + 0.020, "n": 0.61 - 0.020}
    common, difference = wakeup_bench.trim_difference(transient, ac)
    assert common == pytest.approx(0.0, abs=1e-12)
    assert difference == pytest.approx(0.040)


def test_deck_behind_the_signoff_files(tmp_path):
    path = wakeup_bench.deck("wakeup", tmp_path, "/h/header.spice", "/h/cells.spice", [("record_ns", 2000)])
    text = path.read_text()
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {tmp_path / 'seq_run.sp'}" in lines
    assert ".include benches/lib/seq.sp" not in text
    assert ".control\nset record_ns = 2000\n" in text
    assert lines[-1] == ".end"
    sequencer = (tmp_path / "seq_run.sp").read_text()
    assert "$ROOT" not in sequencer
    assert f'"{ROOT}/build/cosim/sopra_seq.vvp"' in sequencer


# make wakeup-long's table

def test_table_keeps_failed_and_missing_samples(tmp_path):
    out = tmp_path / "table.md"
    result = subprocess.run([sys.executable, str(TABLE), str(CASES / "wakeup_long"), "--samples", "4",
                             "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "no usable summary" in result.stderr
    rows = out.read_text().splitlines()[2:]
    assert len(rows) == 4
    assert rows[0] == "| 1 | 150.0 | 200.00 | 201.00 | -0.800 | pass |"
    assert rows[1].startswith("| 2 | - | 196.00 | 205.00 | 1.000 | fail: ")
    assert "not final" in rows[1]
    assert rows[2] == "| 3 | - | - | - | - | no summary, the run did not finish |"
    assert rows[3].startswith("| 4 | - | - | - | - | unreadable summary line")


def test_table_of_complete_samples_passes():
    text, complete = wake_table.table(CASES / "wakeup_long", "tt", 2)
    assert complete
    assert text.count("\n") == 4


# the line's AC log: tap 4 lags by more than a period, so the deck prints the phase it followed

LINE_AC = ("wake_ac freq 1E+09 h_re -0.00345435 h_im 0.327854\n"
           "wake_ac_phase phase -4.70185\n")


def test_line_ac_delay_follows_the_phase_past_a_period():
    delay = wakeup_bench.ac_delay(LINE_AC, unwrapped=True)
    assert delay == pytest.approx(4.70185 / (2 * np.pi * FREQ), rel=1e-9)
    assert delay > PERIOD / 2


def test_line_ac_phase_off_the_response_fails():
    with pytest.raises(InputError):
        wakeup_bench.ac_delay(LINE_AC.replace("-4.70185", "-4.2"), unwrapped=True)


def test_line_ac_phase_missing_fails():
    with pytest.raises(InputError):
        wakeup_bench.ac_delay(LINE_AC.split("\n")[0] + "\n", unwrapped=True)
