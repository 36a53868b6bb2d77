"""measure/noise.py on per-device noise tables with known shares."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import wrdata  # noqa: E402
from conftest import fails, figures  # noqa: E402

SCRIPT = ROOT / "measure" / "noise.py"
FREQUENCY = np.linspace(0.1e9, 1.5e9, 15)

# a cut of the extracted core's netlist, with the nets that name each device's role
CELLS = """\
.subckt apf_pair inp inn outp outn d2 d1 d0 en vbp trim_p trim_n vdd vss
X12 port_p inp outp port_p sky130_fd_pr__nfet_01v8 w=52.8 l=0.15 nf=6
X0 port_n inn outn port_n sky130_fd_pr__nfet_01v8 w=52.8 l=0.15 nf=6
X5 xind_p_tap vbp vdd vdd sky130_fd_pr__pfet_01v8 w=215.18 l=0.35 nf=29
X16 xind_n_tap vbp vdd vdd sky130_fd_pr__pfet_01v8 w=215.18 l=0.35 nf=29
X74 inp outp vss sky130_fd_pr__res_high_po_2p85 l=0.85
.ends
.subckt out_buffer in out vbn vdd vss
X0 vdd in out out sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
.ends
"""

MOS = "onoise.m.xdut.xcore.{}.msky130_fd_pr__{}fet_01v8"


def write_table(folder, devices, total_scale=1.0, file_name="noise_contributions.txt"):
    """devices: vector name to density in V/sqrt(Hz), flat over frequency."""
    total = total_scale * np.sqrt(sum(value**2 for value in devices.values()))
    names = ["frequency", "frequency", "inoise_spectrum"]
    columns = [FREQUENCY, FREQUENCY, np.full(len(FREQUENCY), 1e-9)]
    for name, value in devices.items():
        names.append(name)
        columns.append(np.full(len(FREQUENCY), value))
        # the parts that ngspice lists beside a device's total, which must not count twice
        names.append(name + (".id" if ".m" in name else "_thermal"))
        columns.append(np.full(len(FREQUENCY), value))
    names.append("onoise_spectrum")
    columns.append(np.full(len(FREQUENCY), total))
    wrdata.write(folder / file_name, names, columns)
    (folder / "cells.spice").write_text(CELLS)


def devices(source=1e-9):
    return {
        "onoise_r.xdrv.rsource_p": source,
        "onoise_r.xdrv.rsource_n": source,
        MOS.format("x12", "n"): 3e-9,
        MOS.format("x0", "n"): 3e-9,
        MOS.format("x5", "p"): 4e-9,
        MOS.format("x16", "p"): 4e-9,
        "onoise_r.xdut.xcore.x74.x0.rbody": 2e-9,
        "onoise_r.xdut.xcore.x74.x0.rhead": 1e-9,
        "onoise.m.xdut.xbuffer_p.x0.msky130_fd_pr__nfet_01v8": 1e-9,
        "onoise.m.xdut.xservo.x3.msky130_fd_pr__nfet_01v8": 0.5e-9,
    }


@pytest.fixture
def run(run_script):
    def call(folder, *args):
        return run_script(SCRIPT, *args, folder=folder)
    return call


def test_figure_and_shares(tmp_path, run):
    table = devices()
    write_table(tmp_path, table)
    result = figures(run(tmp_path))
    total = sum(value**2 for value in table.values())
    expected = 10 * np.log10(total / 2e-18)
    for name in ("nf_0p1ghz_db", "nf_0p5ghz_db", "nf_1p5ghz_db"):
        assert result[name] == pytest.approx(expected, abs=1e-4)
    assert result["share_feed_pct"] == pytest.approx(100 * 32e-18 / total, rel=1e-4)
    assert result["share_m1_pct"] == pytest.approx(100 * 18e-18 / total, rel=1e-4)
    assert result["share_r1_pct"] == pytest.approx(100 * 5e-18 / total, rel=1e-4)
    assert result["share_source_pct"] == pytest.approx(100 * 2e-18 / total, rel=1e-4)
    shares = (tmp_path / "noise_shares.txt").read_text().split()
    assert shares[0] == "feed"


def test_devices_must_add_to_the_total(tmp_path, run):
    write_table(tmp_path, devices(), total_scale=1.1)
    assert "add to" in fails(run(tmp_path))


def test_noiseless_source(tmp_path, run):
    write_table(tmp_path, devices(source=0.0))
    assert "source resistors make no noise" in fails(run(tmp_path))


def test_device_missing_from_the_netlist(tmp_path, run):
    table = devices()
    table[MOS.format("x99", "n")] = 1e-9
    write_table(tmp_path, table)
    assert "no such device" in fails(run(tmp_path))


def test_line_stages(tmp_path, run):
    # the line's paths: two sections and the driver between them, tables for two taps
    table = {
        "onoise_r.xdrv.rsource_p": 1e-9,
        "onoise_r.xdrv.rsource_n": 1e-9,
        "onoise.m.xdut.xsection1.xcore.x12.msky130_fd_pr__nfet_01v8": 2e-9,
        "onoise.m.xdut.xsection2.xcore.x12.msky130_fd_pr__nfet_01v8": 3e-9,
        "onoise.m.xdut.xdriver1.xpair_p.msky130_fd_pr__nfet_01v8": 1e-9,
        "onoise.m.xdut.xsection2.xbuffer_n.x0.msky130_fd_pr__nfet_01v8": 1e-9,
    }
    total = sum(value**2 for value in table.values())
    for tap in ("tap1", "tap4"):
        write_table(tmp_path, table, file_name=f"noise_{tap}.txt")
    result = figures(run(tmp_path, "tap1", "tap4"))
    assert result["tap4_nf_0p5ghz_db"] == pytest.approx(10 * np.log10(total / 2e-18), abs=1e-4)
    assert result["tap4_share_m1_pct"] == pytest.approx(100 * 13e-18 / total, rel=1e-4)
    assert result["tap4_share_section2_pct"] == pytest.approx(100 * 10e-18 / total, rel=1e-4)
    assert result["tap4_share_driver1_pct"] == pytest.approx(100 * 1e-18 / total, rel=1e-4)
    assert "tap1_nf_0p5ghz_db" in result
    assert (tmp_path / "noise_figure_tap4.txt").is_file()
