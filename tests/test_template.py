"""The template check on every committed cell, and on a VDDL pin moved onto the VPWR rail."""
import re

import pytest

from conftest import CELLS, ROOT
from flow.template_check import check
from template import template as T

CASE = ROOT / "tests/cases/vddl_cell.lef"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cells_follow_template(cell):
    errs = check(ROOT / "lib/lef" / f"{cell}.lef", ROOT / "cells" / cell / f"{cell}.mag")
    assert not errs, errs


def test_case_with_vddl_passes():
    assert check(CASE) == []


def test_vddl_moved_onto_vpwr_rail_fails(tmp_path):
    lo, hi = T.HALF_H - T.VDDL_W / 2, T.HALF_H + T.VDDL_W / 2
    text = CASE.read_text()
    moved = re.sub(r"(PIN VDDL.*?RECT\s+[\d.]+\s+)[\d.]+(\s+[\d.]+\s+)[\d.]+",
                   lambda m: f"{m.group(1)}{lo:.3f}{m.group(2)}{hi:.3f}", text, count=1, flags=re.S)
    assert moved != text
    bad = tmp_path / "vddl_cell.lef"
    bad.write_text(moved)
    errs = check(bad)
    assert any("VDDL is not a met2 pin on its track" in e for e in errs), errs
    assert any("overlaps the VPWR rail" in e for e in errs), errs


def test_wrong_height_and_site_fail(tmp_path):
    bad = tmp_path / "x.lef"
    bad.write_text(CASE.read_text().replace("BY 5.440", "BY 2.720").replace("SITE vuscel_dh", "SITE unithd"))
    errs = check(bad)
    assert any("height" in e for e in errs) and any("SITE" in e for e in errs), errs


def test_li1_at_the_edge_outside_a_rail_strip_fails(tmp_path):
    mag = (ROOT / "cells/isolo_1/isolo_1.mag").read_text()
    bad = tmp_path / "isolo_1.mag"
    bad.write_text(mag.replace("<< locali >>\n", "<< locali >>\nrect 0 600 40 640\n", 1))
    errs = check(ROOT / "lib/lef/isolo_1.lef", bad)
    assert any("within 0.085 um of the cell edge" in e for e in errs), errs
