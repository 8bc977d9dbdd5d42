from pathlib import Path

import pytest

from caurb import noise
from caurb.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

DECK = """CAURB driver gate noise, high range
vsup vdd 0 {vdd}

.control
noise v(g) vrf lin 1 1Meg 1Meg 1
echo "vn_1meg_nv = $&vn_1meg_nv"
.endc
.end
"""


def test_nodesets_take_every_node_and_nothing_else():
    lines = noise.nodesets(CASES / "noise_op.txt").splitlines()
    assert lines == [".nodeset v(vdd)=1.2", ".nodeset v(xdut.vp)=0.774623",
                     ".nodeset v(xdut.xref.x0.dt)=0"]


def test_nodesets_of_a_short_file_fail():
    with pytest.raises(MeasureError, match="values for 2 variables"):
        noise.nodesets(CASES / "noise_op_short.txt")


def test_nodesets_of_a_missing_file_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        noise.nodesets(tmp_path / "none.raw")


def test_op_deck_solves_on_klu_and_writes_the_point():
    text = noise.op_deck(DECK)
    head, _, control = text.partition("\n.control")
    assert "vsup vdd 0 {vdd}" in head and ".options klu" in head
    assert "noise v(g)" not in control and "\nop\n" in control and "write noise_op.raw" in control
    assert text.rstrip().endswith(".end")


def test_op_deck_without_control_fails():
    with pytest.raises(MeasureError, match="no .control"):
        noise.op_deck("title\nvsup vdd 0 1\n.end\n")
