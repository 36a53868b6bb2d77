"""layout/fingers.py on small netlists in Magic's form."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fingers"


def devices(lines):
    found = {}
    for line in lines:
        if line[:1].upper() == "X":
            name, nodes, params = fingers.parse(line)
            found[name] = (nodes, params)
    return found


def test_swapped_fingers_merge_with_their_junctions():
    lines = (CASES / "three_fingers.spice").read_text().splitlines()
    merged, count = fingers.merge(lines)
    found = devices(merged)
    assert count == 3
    nodes, params = found["X0"]
    assert nodes == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(params["w"]) == pytest.approx(6)
    assert params["nf"] == "3"
    # X1 is swapped, so its drain junction (on b) counts as the merged source's
    assert float(params["ad"]) == pytest.approx(1.0 + 0 + 0.25)
    assert float(params["as"]) == pytest.approx(0.5 + 0.5 + 0.75)
    assert float(params["pd"]) == pytest.approx(6.0 + 0 + 2.0)
    assert float(params["ps"]) == pytest.approx(3.0 + 3.0 + 4.0)


def test_other_sizes_and_elements_stay():
    lines = (CASES / "three_fingers.spice").read_text().splitlines()
    merged, _ = fingers.merge(lines)
    found = devices(merged)
    assert set(found) == {"X0", "X3", "X4", "X5"}
    assert float(found["X5"][1]["w"]) == pytest.approx(3)
    assert found["X4"][0][-1] == "sky130_fd_pr__res_high_po_0p69"
    assert "C0 a vss 1.5e-15" in merged
    assert merged[1].startswith(".subckt") and merged[-1] == ".ends"


def test_continuation_lines_are_refused(tmp_path, monkeypatch):
    netlist = tmp_path / "wrapped.spice"
    netlist.write_text(".subckt cell a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8\n+ w=2 l=0.15\n.ends\n")
    monkeypatch.setattr(sys, "argv", ["fingers.py", str(netlist), "--out", str(tmp_path / "out.spice")])
    with pytest.raises(ValueError):
        fingers.main()
    assert not (tmp_path / "out.spice").exists()


def test_devices_sorted_by_model_and_nets():
    lines = [".subckt cell a b g vss", "X9 b g a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15",
             "C0 a vss 1e-15", "X1 a b vss sky130_fd_pr__res_high_po_0p69 l=3.0",
             "X4 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends"]
    ordered = fingers.in_order(lines)
    assert ordered[0] == ".subckt cell a b g vss" and ordered[-1] == ".ends"
    assert [line.split()[0] for line in ordered[1:4]] == ["X4", "X9", "X1"]
    assert "C0 a vss 1e-15" in ordered[4:]
