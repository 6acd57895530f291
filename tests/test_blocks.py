"""The model bench's own parts: the gain node's and the output's fits, the probed netlist, the mismatch header."""

import numpy as np
import pytest

from yeltia import blocks

FREQ = np.logspace(5, 9, 81)


def admittance(g0, c0, branches, freq=FREQ):
    s = 2j * np.pi * freq
    return g0 + s * c0 + sum(s * c / (1 + s * r * c) for r, c in branches)


def test_fit_recovers_two_branches():
    known = (1 / 21e3, 2e-12, [(5.6e3, 9.3e-12), (9e3, 90e-12)])
    g0, c0, branches, worst = blocks.fit_branches(FREQ, admittance(*known), "gain node")
    assert g0 == pytest.approx(known[0], rel=1e-6)
    assert c0 == pytest.approx(known[1], rel=1e-6)
    for (r, c), (r0, c0_) in zip(branches, known[2]):
        assert r == pytest.approx(r0, rel=1e-6)
        assert c == pytest.approx(c0_, rel=1e-6)
    assert worst < 1e-8


def test_fit_refuses_an_admittance_of_another_form():
    # a negative conductance rising with frequency fits no passive RC form
    s = 2j * np.pi * FREQ
    y = 1e-4 + s * 2e-12 - (FREQ / 1e8) ** 2 * 1e-2
    with pytest.raises(blocks.BlockError):
        blocks.fit_branches(FREQ, y, "gain node")


def test_drive_fit_recovers_the_follower_and_the_sink_drive():
    # on the grid's points, so the fit can be exact
    gf, gd, td, tp = 23e-3, 4e-3, blocks.DRIVE_HIGHPASS[80], blocks.DRIVE_POLE[45]
    s = 2j * np.pi * FREQ
    y = gf + gd * s * td / ((1 + s * td) * (1 + s * tp))
    fitted = blocks.fit_drive(FREQ, y)
    assert fitted[:4] == pytest.approx((gf, gd, td, tp), rel=1e-6)
    assert fitted[4] < 1e-8


def test_drive_fit_refuses_a_follower_that_inverts():
    with pytest.raises(blocks.BlockError):
        blocks.fit_drive(FREQ, np.full(FREQ.size, -23e-3, dtype=complex))


NETLIST = """* cell
.subckt yeltia vdd vddo vss vsso in out fb gain
X1 gn in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
X2 gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
X3 x vbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X4 gn vcas x vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25
X5 out vbn vsso vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
.ends
"""


def test_probe_netlist_makes_the_labelled_nets_ports():
    text = blocks.probe_netlist(NETLIST)
    assert ".subckt yeltia_probe vdd vddo vss vsso in out fb gain gn vbp vbb vcas vbn" in text
    assert text.count("X") == NETLIST.count("X")


def test_probe_netlist_needs_every_labelled_net():
    with pytest.raises(blocks.BlockError, match="net vbn is not in the cell"):
        blocks.probe_netlist(NETLIST.replace(" vbn ", " n5 "))


def test_probe_netlist_needs_the_cell():
    with pytest.raises(blocks.BlockError, match="no single"):
        blocks.probe_netlist(NETLIST.replace("subckt yeltia ", "subckt other "))


HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def test_mismatch_header_switches_mismatch_on_with_its_seed():
    text = blocks.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1" not in text


def test_mismatch_header_fails_without_its_lines():
    with pytest.raises(blocks.BlockError, match="MC_MM_SWITCH"):
        blocks.mismatch_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 3)


def test_deck_reads_every_run_at_the_labelled_nets():
    text = blocks.deck("header.spice", "probe.spice")
    assert "xdut vdd vdd 0 0 in out fb gain gn vbp vbb vcas vbn yeltia_probe" in text
    for r in blocks.RANGES:
        for name in blocks.OPEN_RUNS:
            assert f"wrdata {name}_{r}.txt" in text
    # no device of the cell is named
    assert "@m" not in text and "xdut." not in text


def test_a_missing_run_table_fails(tmp_path):
    with pytest.raises(blocks.MeasureError, match="missing file"):
        blocks.read_runs(tmp_path)


def test_binding_rows_come_from_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "bw_hg"\nfigure = "ac.f3db_hg_mhz"\nmin = 25\n')
    assert blocks.binding_rows(limits, ("bw_hg",)) == [("bw_hg", 25, None)]
    with pytest.raises(blocks.BlockError, match="no row pm_hg"):
        blocks.binding_rows(limits, ("bw_hg", "pm_hg"))
