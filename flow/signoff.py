"""Sign-off of one cell, from source, into build/<cell>/signoff.json.

Steps: regenerate the layout and compare with the committed .mag; Magic full DRC (lone, between
taps, abutment array), GDS, extraction, LEF; the kit's KLayout deck on the benches; xschem
netlist; netgen LVS; R+C extraction and the cell's own test at tt and ss; LEF compare.
usage: python -m flow.signoff CELL
"""
import importlib.util
import json
import os
import platform
import re
import subprocess
import sys
import time
from pathlib import Path

from flow.drc import benches, implant_edges, klayout_drc
from flow.layout.gen import load_generator
from flow.lef.merge import macro as lef_macro
from flow.lvs import lvs

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
XSCHEMRC = PDK / "libs.tech/xschem/xschemrc"


def magic(script, env, log):
    # address randomization off: Magic's extresist numbers nodes in pointer order, so with ASLR two
    # runs give differently split R networks (and Liberty values differing in the 5th digit)
    p = subprocess.run(["setarch", platform.machine(), "-R",
                        "magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                       env={**os.environ, **env}, capture_output=True, text=True, timeout=1800)
    Path(log).write_text(p.stdout + p.stderr)
    return p.stdout + p.stderr


def xschem_netlist(sch, outdir, name):
    out = Path(outdir) / name
    # xschem exits 0 even when it writes nothing; under heavy load it has once written no file at
    # all, so a missing file is tried a second time (a broken netlist fails both times)
    for attempt in range(2):
        p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--netlist_path",
                            str(outdir), "--netlist_filename", name, "--tcl",
                            "set lvs_netlist 1; set top_is_subckt 1", str(sch)],
                           capture_output=True, text=True, timeout=300)
        (Path(outdir) / f"xschem{attempt}.log").write_text(p.stdout + p.stderr)
        if out.exists():
            break
    text = out.read_text() if out.exists() else ""
    if "IS MISSING" in text or not re.search(r"^\.subckt ", text, re.M):
        raise RuntimeError(f"xschem netlist of {sch} is broken (missing symbol or no .subckt)")
    return out


def canonical_netlist(path):
    """Magic writes the same parasitic elements in a run-dependent order and numbering; ngspice's
    result depends (slightly) on element order. Sort the element lines and renumber R/C so that the
    same layout always gives the same netlist text (and the same Liberty numbers)."""
    path = Path(path)
    lines = path.read_text().splitlines()
    head = [ln for ln in lines if not ln[:1] in ("X", "R", "C")]
    elems = [ln for ln in lines if ln[:1] in ("X", "R", "C")]
    body = {k: sorted(ln.split(None, 1)[1] for ln in elems if ln[0] == k) for k in "XRC"}
    out = []
    for ln in head:
        if ln.lower().startswith(".ends"):
            for k in "XRC":
                out += [f"{k}{i} {rest}" for i, rest in enumerate(body[k])]
        out.append(ln)
    path.write_text("\n".join(out) + "\n")


def device_count(netlist):
    return sum(1 for ln in Path(netlist).read_text().splitlines() if ln[:1] and ln[0] in "XxMm")


def load_bench(cell):
    path = ROOT / "cells" / cell / "bench.py"
    spec = importlib.util.spec_from_file_location(f"bench_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def signoff(cell, celldir=None, work=None, corners=("tt", "ss")):
    """Run every check on cells/<cell> (or a damaged copy in celldir); return the result dict."""
    t0 = time.time()
    src = Path(celldir or ROOT / "cells" / cell)
    work = Path(work or ROOT / "build" / cell)
    work.mkdir(parents=True, exist_ok=True)
    res = {"cell": cell, "checks": {}}
    chk = res["checks"]
    gen = load_generator(cell)
    width = gen.WIDTH
    res["width"], res["area"] = width, round(width * 5.44, 4)

    # 1. layout source regenerates identically
    regen = work / "gen" / f"{cell}.mag"
    gen.build().write(regen)
    committed = src / f"{cell}.mag"
    chk["layout_regen"] = {"ok": committed.exists() and committed.read_text() == regen.read_text()}

    # 2. Magic: DRC, GDS, extraction, LEF
    benches.main(cell, width, work)
    log = magic(ROOT / "flow/drc/magic_cell.tcl",
                {"CELL": cell, "CELLDIR": str(src), "TAPDIR": str(ROOT / "cells/tap"), "WORK": str(work)},
                work / "magic.log")
    txt = (work / "magic.txt").read_text() if (work / "magic.txt").exists() else ""
    drc = {m.group(1): int(m.group(2)) for m in re.finditer(r"^DRC (\S+) (\d+)$", txt, re.M)}
    why = re.findall(r"^WHY (\S+) (.*)$", txt, re.M)
    for top in (f"{cell}_tapbench", f"{cell}_abut"):
        chk[f"magic_drc_{top.split('_')[-1]}"] = {"ok": drc.get(top) == 0, "errors": drc.get(top),
                                                   "why": [w for t, w in why if t == top]}
    res["magic_drc_lone"] = drc.get(cell)
    shorted = re.findall(r'Ports "(\S+)" and "(\S+)" are electrically shorted', log)

    # 3. KLayout deck on both benches (one GDS)
    try:
        counts = klayout_drc.run(work / f"{cell}_drcset.gds", f"{cell}_drcset", work / "klayout.lyrdb")
        chk["klayout_drc"] = {"ok": sum(counts.values()) == 0, "errors": sum(counts.values()),
                              "rules": dict(counts)}
    except (RuntimeError, FileNotFoundError) as e:
        chk["klayout_drc"] = {"ok": False, "error": str(e)}

    # 3b. template rule on the cell's GDS: threshold implants off the top/bottom edges
    try:
        errs = implant_edges.check(work / f"{cell}.gds", cell)
        chk["implant_edges"] = {"ok": not errs, "errors": errs}
    except (RuntimeError, FileNotFoundError) as e:
        chk["implant_edges"] = {"ok": False, "error": str(e)}

    # 4. LVS against the xschem netlist
    try:
        sch = xschem_netlist(src / f"{cell}.sch", work, f"{cell}.sch.spice")
        lay = work / f"{cell}.lvs.spice"
        if device_count(sch) == 0 and device_count(lay) == 0:
            rpt_ok, why_ = lvs.run(lay, sch, cell, work / "lvs")
            rpt = (work / "lvs.out").read_text()
            ok = "Cell pin lists are equivalent." in rpt and "has no elements" in rpt
            chk["lvs"] = {"ok": ok and not shorted, "result": "no devices; pin lists equal" if ok else why_}
        else:
            ok, why_ = lvs.run(lay, sch, cell, work / "lvs")
            chk["lvs"] = {"ok": ok, "result": why_}
    except (RuntimeError, FileNotFoundError) as e:
        chk["lvs"] = {"ok": False, "result": str(e)}
    if shorted and cell != "tap":
        chk["lvs"]["ok"] = False
        chk["lvs"]["result"] += f"; Magic reports shorted ports {shorted}"

    # 5. R+C extraction and the cell's own test at each corner
    magic(ROOT / "flow/extract/rc.tcl", {"CELL": cell, "CELLDIR": str(src), "WORK": str(work)},
          work / "rc.log")
    rcnet = work / "rc" / f"{cell}.rc.spice"
    if rcnet.exists():
        canonical_netlist(rcnet)
    sim = {}
    bench = load_bench(cell)
    for corner in corners:
        try:
            ok, data = bench.test(str(rcnet), work / "sim" / corner, corner, mag=str(src / f"{cell}.mag"))
        except (RuntimeError, FileNotFoundError, KeyError) as e:
            ok, data = False, {"error": str(e)}
        sim[corner] = {"ok": ok, **data}
    chk["extracted_test"] = {"ok": rcnet.exists() and all(s["ok"] for s in sim.values()), "corners": sim}

    # 6. LEF: Magic's macro equals the committed one (Magic sometimes omits the VERSION header,
    #    so the MACRO ... END block is what is committed and compared)
    lef_new, lef_old = work / f"{cell}.lef", ROOT / "lib" / "lef" / f"{cell}.lef"
    try:
        new_text = lef_macro(lef_new.read_text())
        same = new_text == lef_old.read_text()
    except (FileNotFoundError, ValueError):
        new_text, same = "", False
    chk["lef"] = {"ok": same}
    if not same and lef_old.exists():
        import difflib
        chk["lef"]["diff"] = list(difflib.unified_diff(lef_old.read_text().splitlines(),
                                                       new_text.splitlines(), lineterm="", n=0))[:12]

    res["ok"] = all(c["ok"] for c in chk.values())
    res["seconds"] = round(time.time() - t0, 1)
    (work / "signoff.json").write_text(json.dumps(res, indent=1))
    return res


if __name__ == "__main__":
    r = signoff(sys.argv[1])
    bad = [k for k, v in r["checks"].items() if not v["ok"]]
    print(f"{r['cell']:12s} {'PASS' if r['ok'] else 'FAIL ' + ','.join(bad)}  ({r['seconds']} s)")
    sys.exit(0 if r["ok"] else 1)
