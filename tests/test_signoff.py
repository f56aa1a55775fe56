"""Sign-off of every cell, as rebuilt from source by `make test` (build/<cell>/signoff.json is
deleted first, so a missing file means the cell was not rebuilt): each check is an assertion."""
import json

import pytest

from conftest import CELLS, ROOT

CHECKS = ["layout_regen", "magic_drc_tapbench", "magic_drc_abut", "klayout_drc", "implant_edges", "lvs",
          "extracted_test", "lef"]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("check", CHECKS)
def test_cell_check(cell, check):
    f = ROOT / "build" / cell / "signoff.json"
    assert f.exists(), f"{cell} was not signed off in this run (run `make test` or `make {cell}`)"
    r = json.loads(f.read_text())
    assert check in r["checks"], f"{cell}: {check} did not run"
    assert r["checks"][check]["ok"], f"{cell} {check}: {r['checks'][check]}"
