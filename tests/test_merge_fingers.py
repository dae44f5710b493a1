import pytest

from tools import merge_fingers

NETLIST = """* two-finger pair
.subckt pair a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=8 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=9 as=4 ps=10 w=5 l=0.15
X2 a vdd b vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
Cw0 a b 1e-15
.ends pair
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def field(line, key):
    return float(line.split(f" {key}=")[1].split()[0])


def test_merges_swapped_fingers_with_their_areas():
    merged, count = merge_fingers.merge(NETLIST)
    lines = devices(merged)
    assert count == 3
    assert set(lines) == {"X0", "X2", "X3", "X4"}
    assert field(lines["X0"], "w") == 10
    assert field(lines["X0"], "nf") == 2
    # X1 has drain and source the other way round, so its as joins X0's ad
    assert field(lines["X0"], "ad") == 1 + 4
    assert field(lines["X0"], "as") == 2 + 3
    assert field(lines["X0"], "pd") == 6 + 10
    assert field(lines["X0"], "ps") == 8 + 9


def test_keeps_other_gates_lengths_and_wiring():
    merged, _ = merge_fingers.merge(NETLIST)
    lines = devices(merged)
    assert field(lines["X2"], "w") == 5
    assert field(lines["X3"], "l") == 0.5
    assert "Cw0 a b 1e-15" in merged
    assert lines["X4"].endswith("l=7.75 w=7.75")


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("w=5 l=0.15\nX1", "w=five l=0.15\nX1"))


def test_missing_area_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("ad=3 pd=9 ", ""))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
