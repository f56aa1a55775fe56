"""The template check on every committed cell, and on a VDDL pin moved onto the VPWR rail."""
import re

import pytest

from conftest import CELLS, ROOT
from flow.damage import DAMAGE, Record
from flow.lef.check_pins import check as check_pins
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
    with Record("vddl_on_vpwr", "vddl_cell", f"tests/cases/vddl_cell.lef: VDDL met2 RECT moved to y={lo:.3f}..{hi:.3f} "
                "(onto the VPWR rail)", ["template_check"], named="vddl_on_vpwr") as rec:
        bad = tmp_path / "vddl_cell.lef"
        bad.write_text(moved)
        errs = check(bad)
        rec.check("template_check", bool(errs), "; ".join(errs))
        assert any("VDDL is not a met2 pin on its track" in e for e in errs), errs
        assert any("overlaps the VPWR rail" in e for e in errs), errs


VDDL_CELLS = [c for c in CELLS if "PIN VDDL" in (ROOT / "lib/lef" / f"{c}.lef").read_text()]


def vddl_onto_vpwr(text):
    """Every met2 RECT of pin VDDL shifted by VPWR_Y - VDDL_Y (from its track onto the VPWR rail)."""
    dy = T.HALF_H - T.VDDL_Y
    head, rest = text.split("  PIN VDDL\n", 1)
    body, tail = rest.split("  END VDDL\n", 1)
    out, layer = [], None
    for ln in body.splitlines(keepends=True):
        m = re.match(r"(\s*)LAYER (\S+)", ln)
        layer = m.group(2) if m else layer
        r = re.match(r"(\s*)RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", ln)
        if r and layer == "met2":
            x1, y1, x2, y2 = map(float, r.groups()[1:])
            ln = f"{r.group(1)}RECT {x1:.3f} {y1 + dy:.3f} {x2:.3f} {y2 + dy:.3f} ;\n"
        out.append(ln)
    return head + "  PIN VDDL\n" + "".join(out) + "  END VDDL\n" + tail


@pytest.mark.parametrize("cell", VDDL_CELLS)
def test_vddl_pin_moved_onto_vpwr_rail_fails(cell):
    text = (ROOT / "lib/lef" / f"{cell}.lef").read_text()
    moved = vddl_onto_vpwr(text)
    assert moved != text
    mag = ROOT / "cells" / cell / f"{cell}.mag"
    with Record("vddl_on_vpwr", cell, f"lib/lef/{cell}.lef copy: every VDDL met2 RECT moved "
                f"{T.HALF_H - T.VDDL_Y:.2f} um up onto the VPWR rail", ["template_check"],
                named="vddl_on_vpwr") as rec:
        bad = DAMAGE / f"vddl_on_vpwr_{cell}" / f"{cell}.lef"
        bad.parent.mkdir(parents=True, exist_ok=True)
        bad.write_text(moved)
        errs = check(bad, mag)
        rec.check("template_check", bool(errs), "; ".join(errs))
        pin_errs = check_pins(bad, mag)
        rec.check("check_pins", bool(pin_errs), "; ".join(pin_errs))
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


@pytest.mark.parametrize("y0, ok", [(0.09, False), (0.19, True), (5.0, False)])
def test_implant_edge_check(tmp_path, y0, ok):
    """an LVTN box 0.78 tall at y0 in a cell drawn at test time: only 0.19..5.25 passes"""
    import subprocess
    from flow.drc import implant_edges
    gds = tmp_path / "imp.gds"
    rb = tmp_path / "mk.rb"
    rb.write_text(f"""ly = RBA::Layout.new; ly.dbu = 0.001; c = ly.create_cell("imp")
c.shapes(ly.layer(125, 44)).insert(RBA::Box.new(270, {round(y0 * 1000)}, 1130, {round((y0 + 0.78) * 1000)}))
c.shapes(ly.layer(235, 4)).insert(RBA::Box.new(0, 0, 1840, 5440))
ly.write("{gds}")
""")
    subprocess.run(["klayout", "-b", "-r", str(rb)], check=True, capture_output=True)
    errs = implant_edges.check(gds, "imp")
    assert (not errs) == ok, errs
