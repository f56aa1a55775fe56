"""lib/vuscel.v and lib/vuscel.cdl equal the ones regenerated from the cells, and are usable."""
import re
import subprocess

from conftest import CELLS, ROOT


def test_views_regenerated_equal():
    for name in ("vuscel.v", "vuscel.cdl"):
        new = (ROOT / "build" / "views" / name).read_text()
        assert (ROOT / "lib" / name).read_text() == new, f"lib/{name} differs from build/views/{name}"


def test_views_hold_every_cell():
    cdl = (ROOT / "lib" / "vuscel.cdl").read_text()
    v = (ROOT / "lib" / "vuscel.v").read_text()
    assert sorted(re.findall(r"^\.subckt (\S+)", cdl, re.M)) == sorted(CELLS)
    assert sorted(re.findall(r"^module (\S+)", v, re.M)) == sorted(CELLS)


def test_verilog_compiles_with_and_without_power_pins(tmp_path):
    for defs in ([], ["-DUSE_POWER_PINS"]):
        p = subprocess.run(["iverilog", *defs, "-o", str(tmp_path / "v.out"), str(ROOT / "lib" / "vuscel.v")],
                           capture_output=True, text=True)
        assert p.returncode == 0 and not p.stderr.strip(), p.stderr
