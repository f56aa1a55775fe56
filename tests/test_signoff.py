"""Full sign-off of every cell from source: each check is its own assertion."""
import pytest

from conftest import CELLS
from flow.signoff import signoff

CHECKS = ["layout_regen", "magic_drc_tapbench", "magic_drc_abut", "klayout_drc", "lvs",
          "extracted_test", "lef"]


@pytest.mark.parametrize("cell", CELLS)
def test_cell_signoff(cell):
    r = signoff(cell)
    failed = {k: v for k, v in r["checks"].items() if not v["ok"]}
    assert set(CHECKS) <= set(r["checks"]), f"{cell}: checks missing"
    assert not failed, f"{cell}: {failed}"
