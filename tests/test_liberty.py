"""Liberty: regenerated equals committed, OpenSTA reads it cleanly and times a netlist of our and kit
cells, our lint of the two-supply attributes, and one arc per cell re-simulated within 10 %."""
import re
import subprocess

import pytest

from conftest import ROOT, cells_in_makefile
from flow.liberty import lint, resim
from flow.liberty.write_lib import lib_name

CORNERS = ("tt", "ss")
LIBS = {c: lib_name(c) + ".lib" for c in CORNERS}
TIMED = cells_in_makefile("LIBERTY_CELLS")
KIT_LIB = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(corner):
    new, old = ROOT / "build/lib" / LIBS[corner], ROOT / "lib" / LIBS[corner]
    assert new.exists(), "build/lib was not regenerated (make liberty-build)"
    assert old.exists() and old.read_text() == new.read_text(), f"lib/{LIBS[corner]} differs from the regenerated one"


def sta(script, tmp_path):
    f = tmp_path / "sta.tcl"
    f.write_text(script)
    p = subprocess.run(["sta", "-no_init", "-exit", str(f)], capture_output=True, text=True, timeout=300)
    return p.stdout + p.stderr


def test_opensta_reads_both_corners_cleanly(tmp_path):
    out = sta("".join(f"read_liberty {ROOT / 'lib' / LIBS[c]}\n" for c in CORNERS), tmp_path)
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    assert not bad, bad


def test_opensta_times_our_cells_between_kit_cells(tmp_path):
    cells = TIMED or pytest.skip("no timed cell yet")
    body = []
    for i, c in enumerate(cells):
        pins = re.search(rf'cell \("{c}"\).*?(?=\n  cell \(|\Z)', (ROOT / "lib" / LIBS["tt"]).read_text(), re.S).group(0)
        ins = re.findall(r'pin \("(\w+)"\) \{\n      direction : input', pins)
        body.append(f"  sky130_fd_sc_hd__buf_1 b{i} (.A(in{i}), .X(n{i}));")
        conn = ", ".join(f".{p}(n{i})" for p in ins[:1]) + "".join(f", .{p}(1'b0)" for p in ins[1:])
        body.append(f"  {c} u{i} ({conn}, .X(m{i}));")
        body.append(f"  sky130_fd_sc_hd__buf_1 o{i} (.A(m{i}), .X(out{i}));")
    ports = ", ".join([f"in{i}" for i in range(len(cells))] + [f"out{i}" for i in range(len(cells))])
    v = tmp_path / "small.v"
    v.write_text(f"module small ({ports});\n" + "".join(f"  input in{i};\n  output out{i};\n"
                 for i in range(len(cells))) + "".join(f"  wire n{i}, m{i};\n" for i in range(len(cells)))
                 + "\n".join(body) + "\nendmodule\n")
    out = sta(f"read_liberty {KIT_LIB}\nread_liberty {ROOT / 'lib' / LIBS['tt']}\nread_verilog {v}\n"
              "link_design small\nset_input_delay 0 [all_inputs]\nset_output_delay 0 [all_outputs]\n"
              "report_checks -unconstrained -group_path_count 100 -format full\n", tmp_path)
    for c in cells:
        assert f"({c})" in out, f"no timed path through {c}:\n{out[-2000:]}"


@pytest.mark.parametrize("corner", CORNERS)
def test_lint_passes(corner):
    assert lint.lint(ROOT / "lib" / LIBS[corner]) == []


def test_lint_catches_missing_attributes(tmp_path):
    text = (ROOT / "lib" / LIBS["tt"]).read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("std_cell_main_rail : true;", "", 1).replace("voltage_map (VDDL, 0.5);", ""))
    errs = lint.lint(bad)
    assert any("std_cell_main_rail" in e for e in errs) and any("voltage_map VDDL" in e for e in errs), errs
    if "is_level_shifter : true;" in text:
        bad.write_text(text.replace("is_level_shifter : true;", "", 1))
        assert any("two supply domains" in e for e in lint.lint(bad))


@pytest.mark.parametrize("cell", TIMED)
def test_arc_resimulates_within_10_percent(cell):
    _, arc, res = resim.check_cell((str(ROOT / "lib" / LIBS["tt"]), "tt", cell))
    assert all(r["ok"] for r in res.values()), (arc, res)


def test_halved_delay_is_caught(tmp_path):
    cell = TIMED[0] if TIMED else pytest.skip("no timed cell yet")
    text = (ROOT / "lib" / LIBS["tt"]).read_text()
    start = text.index(f'cell ("{cell}")')
    i = text.index("cell_rise", start)
    j = text.index("values(", i)
    k = text.index(");", j)
    halved = re.sub(r"[-+0-9.eE]+", lambda m: f"{float(m.group(0)) / 2:.6g}", text[j + 7:k])
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:j + 7] + halved + text[k:])
    _, arc, res = resim.check_cell((str(bad), "tt", cell))
    assert not res["cell_rise"]["ok"], res
