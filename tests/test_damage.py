"""Damaged copies, made here at test time under build/damage/, must be caught by the right check."""
import re
import shutil

from conftest import ROOT
from flow.lvs import lvs
from flow.signoff import signoff, xschem_netlist

DAMAGE = ROOT / "build" / "damage"


def damaged_copy(cell, name, edit):
    """Copy cells/<cell>/ to build/damage/<name>/ and apply edit(text) to <cell>.mag."""
    dst = DAMAGE / name / "src"
    shutil.rmtree(dst.parent, ignore_errors=True)
    shutil.copytree(ROOT / "cells" / cell, dst)
    mag = dst / f"{cell}.mag"
    new = edit(mag.read_text())
    assert new != mag.read_text(), "damage did not change the layout"
    mag.write_text(new)
    return dst


def test_spacing_cut_caught_by_both_drc_decks():
    # the nfet gate's li1 strap (bottom half) grows down to 0.055 um from the VGND li1 column
    src = damaged_copy("decap", "decap_li_spacing",
                       lambda t: t.replace("rect 66 194 176 260", "rect 66 160 176 260", 1))
    r = signoff("decap", celldir=src, work=DAMAGE / "decap_li_spacing" / "work", corners=())
    c = r["checks"]
    assert not c["magic_drc_tapbench"]["ok"] and not c["magic_drc_abut"]["ok"]
    assert any("li.3" in w or "Local interconnect spacing" in w for w in c["magic_drc_abut"]["why"]), c["magic_drc_abut"]
    assert not c["klayout_drc"]["ok"]
    assert any(rule.startswith("li.3") for rule in c["klayout_drc"]["rules"]), c["klayout_drc"]


def lvs_pair(tmp_path):
    r = signoff("decap", work=tmp_path / "work", corners=())
    assert r["checks"]["lvs"]["ok"]
    return tmp_path / "work" / "decap.lvs.spice", (tmp_path / "work" / "decap.sch.spice").read_text()


def test_lvs_property_error_fails(tmp_path):
    lay, sch = lvs_pair(tmp_path)
    bad = tmp_path / "w.spice"
    bad.write_text(sch.replace("W=1.45", "W=1.00"))
    ok, why = lvs.run(lay, bad, "decap", tmp_path / "lvs_w")
    assert not ok and "propert" in why.lower(), why


def test_lvs_wrong_connection_fails(tmp_path):
    lay, sch = lvs_pair(tmp_path)
    bad = tmp_path / "p.spice"
    bad.write_text(re.sub(r"(XM1 VGND) VPWR", r"\1 VPB", sch))
    ok, why = lvs.run(lay, bad, "decap", tmp_path / "lvs_p")
    assert not ok, why
