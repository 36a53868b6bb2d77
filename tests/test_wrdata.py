"""measure/wrdata.py, the reader every measurement script uses."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import wrdata  # noqa: E402

# three rows as ngspice-45 writes them for a transient with two vectors
NGSPICE = (" time            v(in)           v(out)         \n"
           " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
           " 1.00000000e-13  6.28318489e-05  6.28255664e-09 \n"
           " 2.00000000e-13  1.25663695e-04  2.51300238e-08 \n")


def read(tmp_path, text, first="time", columns=3):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return wrdata.read(path, first, columns)


def test_ngspice_layout(tmp_path):
    data = read(tmp_path, NGSPICE)
    assert data.shape == (3, 3)
    assert data[2, 1] == 1.25663695e-04


def test_writer_matches_ngspice(tmp_path):
    data = read(tmp_path, NGSPICE)
    wrdata.write(tmp_path / "copy.txt", ["time", "v(in)", "v(out)"], data.T)
    assert (tmp_path / "copy.txt").read_text() == NGSPICE


@pytest.mark.parametrize("text, message", [
    ("\n".join(NGSPICE.splitlines()[:3]) + "\n", "too few"),
    (NGSPICE.replace("v(in)", "1.0"), "header"),
    (NGSPICE.replace("1.00000000e-13", "3.00000000e-13"), "backwards"),
    (NGSPICE.replace("6.28318489e-05", "6.28318489e+999"), "range"),
    (NGSPICE.replace("6.28318489e-05", "inf"), "not a number"),
    (NGSPICE.replace("6.28318489e-05", "6.28318489e-05 1.0"), "4 fields"),
    (NGSPICE[:-1], "truncated"),
])
def test_bad_table(tmp_path, text, message):
    with pytest.raises(wrdata.InputError, match=message):
        read(tmp_path, text)


def test_wrong_column_count(tmp_path):
    with pytest.raises(wrdata.InputError, match="expected 4"):
        read(tmp_path, NGSPICE, columns=4)


def test_finite_figures_only(capsys):
    with pytest.raises(SystemExit) as exit:
        wrdata.main(lambda: [("good", 1.0), ("bad", np.nan)])
    assert exit.value.code == 1
    out, err = capsys.readouterr()
    assert out == "" and "bad" in err
