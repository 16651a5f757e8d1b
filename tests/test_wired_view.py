"""Tests of layout/wired_view.py: a drawn block's schematic with its drawn wiring."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "wired_view", os.path.join(HERE, "..", "layout", "wired_view.py"))
wired_view = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wired_view)

SCHEMATIC = """* a cell
.subckt blk A B VSS
XM1 A G VSS VSS sg13_hv_nmos w=1u l=1u ng=1
Xsub G B VSS sub
.ends blk
"""
SUB = """.subckt sub X Y VSS
R1 X Y 1k
.ends sub
"""
WIRES = """* wiring
.subckt blk_wired A B VSS
Xblk A B VSS blk
CWG xblk.g VSS 12f $ the inner net
CWS xblk.xsub.y VSS 3f $ a net inside the child
CWA A VSS 5f
.ends blk_wired

.subckt helper P VSS
CP P VSS 1f
.ends helper
"""


def test_wiring_goes_inside_the_cell_with_local_names():
    text = wired_view.build("blk", "blk_wired", WIRES, [SCHEMATIC, SUB])
    blocks = wired_view.subcircuits(text)
    start, end = blocks["blk"]
    body = text.splitlines()[start:end + 1]
    assert "CWG g VSS 12f $ the inner net" in body
    assert "CWS xsub.y VSS 3f $ a net inside the child" in body
    assert "CWA A VSS 5f" in body
    # the wrapper is gone, the cell's instance of itself too, the other subcircuits stay
    assert "blk_wired" not in text
    assert "Xblk A B VSS blk" not in text
    assert "sub" in blocks and "helper" in blocks


def test_missing_wrapper_fails():
    with pytest.raises(wired_view.ViewError, match="no subcircuit"):
        wired_view.build("blk", "other_wired", WIRES, [SCHEMATIC])


def test_cell_missing_from_the_schematics_fails():
    with pytest.raises(wired_view.ViewError, match="defined 0 times"):
        wired_view.build("blk", "blk_wired", WIRES, [SUB])


def test_wrapper_instantiating_the_cell_twice_fails():
    twice = WIRES.replace("Xblk A B VSS blk\n", "Xblk A B VSS blk\nXblk B A VSS blk\n")
    with pytest.raises(wired_view.ViewError, match="2 times"):
        wired_view.build("blk", "blk_wired", twice, [SCHEMATIC])


def test_unclosed_subcircuit_fails():
    with pytest.raises(wired_view.ViewError, match="no .ends"):
        wired_view.build("blk", "blk_wired", WIRES, [SCHEMATIC.replace(".ends blk\n", "")])
