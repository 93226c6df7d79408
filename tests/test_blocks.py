# ------------------------------------------------------------------
# test_blocks.py  port mapping of the block decks
# ------------------------------------------------------------------
import pytest

from junrail import blocks
from junrail.measure import MeasureError


def test_ports_read_from_the_file():
    assert blocks.ports("loop_filter") == ["nbias", "force", "vdd", "vss"]
    assert blocks.ports("pfd")[:2] == ["ref", "fb"]


def test_instance_by_name_keeps_the_file_order():
    line = blocks.instance("pfd", "pfd", {"fb": "b", "ref": "a", "up": "u", "upb": "ub", "dn": "d", "dnb": "db"})
    assert line == "Xpfd a b u ub d db vdd 0 pfd"


def test_instance_with_a_missing_or_unknown_port():
    with pytest.raises(MeasureError, match="not connected"):
        blocks.instance("pfd", "pfd", {"ref": "a"})
    with pytest.raises(MeasureError, match="not ports"):
        blocks.instance("filter", "loop_filter", {"nbias": "n", "clock": "c"})


def test_missing_block():
    with pytest.raises(MeasureError, match="missing"):
        blocks.ports("nokit_block")
