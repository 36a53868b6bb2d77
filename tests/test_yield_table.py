"""measure/yield_table.py on run folders with known figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import yield_table  # noqa: E402

SCRIPT = ROOT / "measure" / "yield_table.py"


def curve(least, at):
    """A psrr.txt whose least rejection is least, at the frequency at."""
    frequencies = np.logspace(6, 8, 41)
    rejection = least + 10 * np.abs(np.log10(frequencies / at))
    lines = [" frequency         rejection"] + [f" {f:.10e}  {r:.10e}" for f, r in zip(frequencies, rejection)]
    return "\n".join(lines) + "\n"


def lay_out(spec, corner, psrr, delay, garble=None, at=None):
    for sample, value in enumerate(psrr, start=1):
        folder = spec / "psrr" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        text = f"some ngspice chatter\npsrr_min_db = {value}\n"
        if garble == sample:
            text = "psrr_min_db = nan\n"
        (folder / "run.log").write_text(text)
        (folder / "psrr.txt").write_text(curve(value, (at or {}).get(sample, 1e8)))
    for sample, value in enumerate(delay, start=1):
        folder = spec / "delay4" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("cell_drop_mv = 160\n")
        (folder / "post.log").write_text(f"gd_lf_ps = {value}\ncell_drop_mv = 160\n")


@pytest.fixture
def run(run_script):
    def call(*args):
        return run_script(SCRIPT, *args)
    return call


def test_counts_and_statistics(tmp_path):
    psrr = [41.0, 29.5, 35.0, 38.0]
    delay = [200.0, 231.0, 169.0, 210.0]
    lay_out(tmp_path, "tt", psrr, delay)
    row = yield_table.summary(tmp_path, "psrr", "psrr_min_db", yield_table.FIGURES[0][2], "tt", 4)
    assert row["mean"] == pytest.approx(np.mean(psrr))
    assert row["sigma"] == pytest.approx(np.std(psrr, ddof=1))
    assert (row["least"], row["greatest"]) == (29.5, 41.0)
    assert [count for _, count in row["counts"]] == [1, 2, 3]
    row = yield_table.summary(tmp_path, "delay4", "gd_lf_ps", yield_table.FIGURES[1][2], "tt", 4)
    assert row["counts"][0][1] == 2
    assert row["missing"] == []


def test_order_does_not_matter(tmp_path):
    lay_out(tmp_path / "a", "tt", [30.5, 45.0], [190, 205])
    lay_out(tmp_path / "b", "tt", [45.0, 30.5], [205, 190])
    first = yield_table.summary(tmp_path / "a", "psrr", "psrr_min_db", yield_table.FIGURES[0][2], "tt", 2)
    second = yield_table.summary(tmp_path / "b", "psrr", "psrr_min_db", yield_table.FIGURES[0][2], "tt", 2)
    # the per-sample listing names the samples, so only it may differ
    assert sorted(value for _, value, _ in first.pop("worst")) == sorted(value for _, value, _ in second.pop("worst"))
    assert first == second


def test_table_and_exit(tmp_path, run):
    for corner in ("tt", "ss_cold_rc_low"):
        lay_out(tmp_path, corner, [32.0, 37.0, 42.0], [195.0, 200.0, 205.0])
    result = run(tmp_path, "--samples", 3, "--out", tmp_path / "table.md")
    assert result.returncode == 0, result.stderr
    table = (tmp_path / "table.md").read_text()
    assert "| psrr | ss_cold_rc_low | psrr_min_db | 3 | 37.000 | 5.000 |" in table
    assert "0 under 30 dB (the row); 1 under 36 dB (the aim); 2 under 40 dB (stretch)" in table


def test_missing_sample_fails(tmp_path, run):
    for corner in ("tt", "ss_cold_rc_low"):
        lay_out(tmp_path, corner, [32.0, 37.0], [195.0, 200.0])
    result = run(tmp_path, "--samples", 3, "--out", tmp_path / "table.md")
    assert result.returncode != 0
    assert "| psrr | tt | psrr_min_db | 3 |" in (tmp_path / "table.md").read_text()
    assert "Missing" in result.stderr or "missing" in result.stderr.lower()


def test_garbled_figure_is_missing(tmp_path):
    lay_out(tmp_path, "tt", [32.0, 37.0, 40.0], [195.0, 200.0, 205.0], garble=2)
    row = yield_table.summary(tmp_path, "psrr", "psrr_min_db", yield_table.FIGURES[0][2], "tt", 3)
    assert row["missing"] == [2]
    assert row["mean"] == pytest.approx(36.0)


def test_twice_printed_figure_is_missing(tmp_path):
    folder = tmp_path / "psrr" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("psrr_min_db = 31\npsrr_min_db = 62\n")
    assert yield_table.figure(folder, "psrr_min_db") is None


def test_worst_frequency_in_its_band(tmp_path):
    at = {1: 1e6, 2: 1e8, 3: 1e7, 4: 1e8}
    lay_out(tmp_path, "tt", [41.0, 29.5, 35.0, 38.0], [200.0] * 4, at=at)
    row = yield_table.summary(tmp_path, "psrr", "psrr_min_db", yield_table.FIGURES[0][2], "tt", 4)
    assert row["missing"] == []
    assert [count for _, count in row["bands"]] == [1, 1, 2]
    frequencies = {sample: frequency for sample, _, frequency in row["worst"]}
    assert frequencies[1] == pytest.approx(1e6)
    assert frequencies[3] == pytest.approx(1e7)
    listing = yield_table.render_samples([row])
    assert listing.splitlines()[2] == "| tt | 2 | 29.500 | 100.0 |"


def test_curve_that_disagrees_with_the_figure_is_missing(tmp_path):
    lay_out(tmp_path, "tt", [32.0, 37.0], [200.0, 200.0])
    (tmp_path / "psrr" / "tt_sample_2" / "psrr.txt").write_text(curve(35.0, 1e8))
    row = yield_table.summary(tmp_path, "psrr", "psrr_min_db", yield_table.FIGURES[0][2], "tt", 2)
    assert row["missing"] == [2]


@pytest.mark.parametrize("text", ["", " frequency rejection\n 1e6 abc\n 1e7 40\n", " frequency rejection\n 1e6 40\n"])
def test_missing_or_garbled_curve_is_missing(tmp_path, text):
    lay_out(tmp_path, "tt", [40.0, 37.0], [200.0, 200.0])
    (tmp_path / "psrr" / "tt_sample_1" / "psrr.txt").write_text(text)
    row = yield_table.summary(tmp_path, "psrr", "psrr_min_db", yield_table.FIGURES[0][2], "tt", 2)
    assert row["missing"] == [1]
