"""Shared pieces of the measurement tests: running a script in this process, and reading its output."""

import runpy
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def run_script(monkeypatch, capsys):
    """Runs a measure/ script in this process, which saves starting Python for every case."""
    def call(script, *args, folder=None):
        if folder is None:
            monkeypatch.delenv("SIGNOFF_DIR", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setattr(sys, "argv", [str(script), *map(str, args)])
        monkeypatch.chdir(ROOT)
        code = 0
        try:
            runpy.run_path(str(script), run_name="__main__")
        except SystemExit as exit:
            code = 0 if exit.code is None else exit.code
        out, err = capsys.readouterr()
        return subprocess.CompletedProcess(sys.argv, code, out, err)
    return call


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    return result.stderr
