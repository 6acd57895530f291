"""Finger merge tests."""

import pytest

from yeltia.merge import MergeError, main, merge, spice_number

NETLIST = """* yeltia, extracted by Magic
.subckt yeltia vdd vss in out fb gain
X0 vss in x vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X1 x in vss vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=12 as=1 ps=8 w=10 l=0.35
X2 vss in x vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X3 x vbb vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=399.3 ps=2.8381k w=10 l=2
X4 vss in x vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=5 l=0.35
X5 gn gz vss sky130_fd_pr__res_high_po_1p41 l=23
C0 in vss 1.5e-15
.ends
"""


def instances(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_merge_with_per_finger_areas():
    got = instances(merge(NETLIST.splitlines()))
    assert set(got) == {"X0", "X3", "X4", "X5"}
    p = params(got["X0"])
    assert p["mult"] == "3" and p["m"] == "3"
    assert p["w"] == "10" and p["l"] == "0.35"
    # X1 is turned round: its source area joins the drain side of X0
    assert float(p["ad"]) == pytest.approx((1.45 + 1 + 1.45) / 3)
    assert float(p["as"]) == pytest.approx((1.45 + 2 + 1.45) / 3)
    assert float(p["ps"]) == pytest.approx((10.29 + 12 + 10.29) / 3)


def test_other_widths_gates_and_devices_stay_apart():
    got = instances(merge(NETLIST.splitlines()))
    assert params(got["X4"])["mult"] == "1"
    assert params(got["X3"])["ps"] == "2838.1"
    assert got["X5"] == "X5 gn gz vss sky130_fd_pr__res_high_po_1p41 l=23"
    assert "C0 in vss 1.5e-15" in merge(NETLIST.splitlines())


def test_merge_keeps_order_of_first_fingers():
    names = [line.split()[0] for line in merge(NETLIST.splitlines()) if line.startswith("X")]
    assert names == ["X0", "X3", "X4", "X5"]


@pytest.mark.parametrize("text, value", [("10", 10.0), ("2.8381k", 2838.1), ("1.5e-3", 1.5e-3),
                                         ("3MEG", 3e6), ("4f", 4e-15), ("-2u", -2e-6)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("line, message", [
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=1 w=1", "has no l"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 m=2", "already multiplied"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1x", "is not a number"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l", "not name=value"),
    ("+ w=1", "continuation"),
])
def test_garbled_transistors_fail(line, message):
    with pytest.raises(MergeError, match=message):
        merge([".subckt yeltia a b", line, ".ends"])


def test_command_writes_merged_netlist(tmp_path, capsys):
    source = tmp_path / "yeltia.spice"
    source.write_text(NETLIST)
    target = tmp_path / "merged.spice"
    assert main([str(source), str(target)]) == 0
    assert "6 instances into 4" in capsys.readouterr().out
    assert len(instances(target.read_text().splitlines())) == 4


@pytest.mark.parametrize("text", [None, "", "* no cell\nX0 a b sky130_fd_pr__res_high_po_1p41 l=1\n"])
def test_command_fails_on_missing_or_empty_netlist(tmp_path, capsys, text):
    source = tmp_path / "yeltia.spice"
    if text is not None:
        source.write_text(text)
    assert main([str(source), str(tmp_path / "merged.spice")]) == 1
    assert "merge: error" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()
