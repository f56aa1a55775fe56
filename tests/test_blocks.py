"""Routed blocks: OpenROAD place and route, double-height rows legal, merged GDS, Magic DRC,
KLayout deck and netgen LVS, each a separate assertion."""
import pytest

from conftest import ROOT
from flow.pnr.block import run

BLOCKS = sorted(p.parent.name for p in (ROOT / "blocks").glob("*/config.tcl"))


@pytest.mark.parametrize("block", BLOCKS)
def test_block(block):
    r = run(ROOT / "blocks" / block)
    c = r["checks"]
    for key in ("route", "double_height_rows", "merge", "magic_drc", "klayout_drc", "lvs"):
        assert key in c and c[key]["ok"], f"{block} {key}: {c.get(key)}"
