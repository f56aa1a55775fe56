"""Liberty: regenerated equals committed, OpenSTA reads it cleanly and times a netlist of our and kit
cells, our lint of the two-supply attributes, and one arc per cell re-simulated within 10 %."""
import fcntl
import json
import os
import re
import subprocess

import pytest

from conftest import ROOT, cells_in_makefile
from flow.damage import Record
from flow.liberty import lint, resim
from flow.liberty.lint import parse, sub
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


# one id per pytest run, shared by the xdist workers: each cell's arc is simulated once per run
RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"pid{os.getpid()}"


def resimulated(cell):
    """resim.check_cell on the committed tt Liberty, once per pytest run (under a lock: both tests below
    use it, and check_cell's work folder is per cell)."""
    d = ROOT / "build" / "resim"
    d.mkdir(parents=True, exist_ok=True)
    res_file = d / f"{cell}.result.json"
    with open(d / f"{cell}.lock", "a+") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if res_file.exists():
            r = json.loads(res_file.read_text())
            if r["run"] == RUN_ID:
                return r["arc"], r["res"]
        _, arc, res = resim.check_cell((str(ROOT / "lib" / LIBS["tt"]), "tt", cell))
        res = {t: {k: (bool(v) if k == "ok" else float(v)) for k, v in r.items()} for t, r in res.items()}
        res_file.write_text(json.dumps({"run": RUN_ID, "arc": arc, "res": res}))
        return arc, res


@pytest.mark.parametrize("cell", TIMED)
def test_arc_resimulates_within_10_percent(cell):
    arc, res = resimulated(cell)
    assert all(r["ok"] for r in res.values()), (arc, res)


def halve_cell_rise(text, cell, inp, out):
    """The Liberty text with every value of cell's out<-inp cell_rise table halved."""
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    p = text.index(f'pin ("{out}")', start, end)
    t = p
    while True:
        t = text.index("timing ()", t + 1, end)
        nxt = text.find("timing ()", t + 1, end)
        block_end = end if nxt < 0 else nxt
        if f'related_pin : "{inp}";' in text[t:block_end]:
            break
    i = text.index("cell_rise", t, block_end)
    j = text.index("values(", i)
    k = text.index(");", j)
    halved = re.sub(r"[-+0-9.eE]+", lambda m: f"{float(m.group(0)) / 2:.6g}", text[j + 7:k])
    return text[:j + 7] + halved + text[k:]


@pytest.mark.parametrize("cell", TIMED)
def test_halved_delay_is_caught(cell):
    """The re-simulated arc (simulated once per run, see resimulated) against a Liberty copy whose
    cell_rise table of that arc is halved: the re-simulation check must fail on it."""
    arc, res = resimulated(cell)
    inp, out = arc.split("->")
    text = (ROOT / "lib" / LIBS["tt"]).read_text()
    with Record("libhalf", cell, f"tt Liberty copy: every value of the {arc} cell_rise table halved",
                ["arc_resim"], classes=["libhalf"]) as rec:
        bad = ROOT / "build" / "damage" / f"libhalf_{cell}" / LIBS["tt"]
        bad.parent.mkdir(parents=True, exist_ok=True)
        bad.write_text(halve_cell_rise(text, cell, inp, out))
        lib = parse(bad.read_text())
        c = [x for x in sub(lib, "cell") if x["args"][0] == cell][0]
        pin = [p for p in sub(c, "pin") if p["args"][0] == out][0]
        timing = [t for t in sub(pin, "timing") if t["attrs"]["related_pin"] == inp][0]
        lib_v = resim.table_value(timing, "cell_rise", *resim.point(resim.spec_of(cell), inp, "tt"))
        sim = res["cell_rise"]["sim"]
        err = abs(lib_v - sim) / sim
        caught = err > resim.TOL
        rec.check("arc_resim", caught, f"{arc} cell_rise: halved Liberty {lib_v:.5g} ns vs re-simulated "
                  f"{sim:.5g} ns, error {err * 100:.0f} % (limit {resim.TOL * 100:.0f} %)")
        assert caught, (lib_v, sim, err)
