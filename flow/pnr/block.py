"""Place, route and sign off a block: OpenROAD (pnr.tcl), merged GDS (def2stream), Magic full DRC,
the kit's KLayout deck and netgen LVS against write_verilog -include_pwr_gnd.

usage: python -m flow.pnr.block blocks/<name>      -> build/blocks/<name>/result.json
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow.drc import klayout_drc
from flow.lvs.lvs import verdict
from flow.signoff import MAGICRC, xschem_netlist
from template.template import VDDL_Y

ROOT = Path(__file__).resolve().parents[2]
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLAT = FLOW / "platforms/sky130hd"


def sh(cmd, log, env=None, cwd=None, timeout=1800):
    p = subprocess.run(cmd, capture_output=True, text=True, env={**os.environ, **(env or {})},
                       cwd=cwd, timeout=timeout)
    Path(log).write_text(p.stdout + p.stderr)
    return p.returncode, p.stdout + p.stderr


def vuscel_cells(verilog_text):
    lef = (ROOT / "lib/vuscel.lef").read_text()
    ours = set(re.findall(r"^MACRO (\S+)", lef, re.M))
    used = set(re.findall(r"^\s*(\w+)\s+\w+\s*\(", verilog_text, re.M))
    return sorted(ours & used | {"fill_1", "fill_2", "fill_4", "tap"} & ours)


def run(block_dir):
    t0 = time.time()
    block_dir = Path(block_dir).resolve()
    name = block_dir.name
    work = ROOT / "build" / "blocks" / name
    shutil.rmtree(work, ignore_errors=True)
    (work / "gds").mkdir(parents=True)
    res = {"block": name, "checks": {}}
    chk = res["checks"]
    design = re.search(r"set design (\S+)", (block_dir / "config.tcl").read_text()).group(1)
    cells = vuscel_cells((block_dir / f"{design}.v").read_text())

    # GDS of our cells, written by Magic from the committed layouts
    tcl = work / "gds.tcl"
    tcl.write_text("".join(f"addpath {ROOT}/cells/{c}\n" for c in cells)
                   + "".join(f"load {c}\ngds write {work}/gds/{c}.gds\n" for c in cells) + "quit -noprompt\n")
    sh(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)], work / "gds.log")

    # place and route
    libs = " ".join(str(p) for p in sorted((ROOT / "lib").glob("vuscel__*.lib")))
    rc, log = sh(["openroad", "-threads", "4", "-no_init", "-exit", str(ROOT / "flow/pnr/pnr.tcl")],
                 work / "pnr.log", {"BLOCK_DIR": str(block_dir), "OUT": str(work), "VDDL_Y": str(VDDL_Y),
                                    "LIB_LEF": str(ROOT / "lib/vuscel.lef"), "LIBERTY": libs})
    drvs = re.search(r"DRT_DRVS (\d+)", log)
    dh = re.search(r"DH_PLACED (\d+) DH_ODD_ROW (\d+)", log)
    res["masters"] = {m: int(n) for m, n in re.findall(r"MASTER (\S+) (\d+)", log)}
    res["vddl_vias"] = int(re.search(r"VDDL_VIAS (\d+)", log).group(1)) if "VDDL_VIAS" in log else None
    chk["route"] = {"ok": rc == 0 and drvs is not None and drvs.group(1) == "0",
                    "drvs": int(drvs.group(1)) if drvs else None}
    chk["double_height_rows"] = {"ok": bool(dh) and int(dh.group(1)) > 0 and dh.group(2) == "0",
                                 "placed": int(dh.group(1)) if dh else None,
                                 "odd_rows": int(dh.group(2)) if dh else None}
    if not chk["route"]["ok"]:
        return finish(res, work, t0)

    # merged GDS; the LEFs are referenced relative to the DEF's folder
    for f in ("sky130_fd_sc_hd.tlef", "sky130_fd_sc_hd_merged.lef"):
        shutil.copy(PLAT / "lef" / f, work / f)
    shutil.copy(ROOT / "lib/vuscel.lef", work / "vuscel.lef")
    sh(["python3", str(FLOW / "util/generate_klayout_tech.py"), "--template",
        str(PLAT / "sky130hd.lyt"), "--output", str(work / "klayout.lyt"), "--lef-files",
        str(work / "sky130_fd_sc_hd.tlef"), str(work / "sky130_fd_sc_hd_merged.lef"),
        str(work / "vuscel.lef"), "--reference-dir", str(work), "--map-files"], work / "lyt.log")
    gds_in = " ".join([str(PLAT / "gds/sky130_fd_sc_hd.gds")] + [str(work / "gds" / f"{c}.gds") for c in cells])
    rc, log = sh(["klayout", "-zz", "-rd", f"design_name={design}", "-rd", f"in_def={work}/{design}.def",
                  "-rd", f"in_files={gds_in}", "-rd", "seal_file=", "-rd", f"out_file={work}/{design}.gds",
                  "-rd", f"tech_file={work}/klayout.lyt", "-rd", "layer_map=", "-r",
                  str(FLOW / "util/def2stream.py")], work / "merge.log")
    missing = log.count("Macro not found")
    chk["merge"] = {"ok": rc == 0 and missing == 0 and (work / f"{design}.gds").exists(),
                    "macro_not_found": missing}
    if not chk["merge"]["ok"]:
        return finish(res, work, t0)

    # Magic full DRC + extraction, KLayout deck, LVS
    sh(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "flow/pnr/block_magic.tcl")],
       work / "magic.log", {"GDS": str(work / f"{design}.gds"), "TOP": design, "WORK": str(work)})
    txt = (work / "block_magic.txt").read_text() if (work / "block_magic.txt").exists() else ""
    n = re.search(r"^DRC (\d+)", txt, re.M)
    chk["magic_drc"] = {"ok": bool(n) and n.group(1) == "0", "errors": int(n.group(1)) if n else None,
                        "why": re.findall(r"^WHY (.*)$", txt, re.M)[:20]}
    try:
        counts = klayout_drc.run(work / f"{design}.gds", design, work / "klayout.lyrdb", threads=4)
        chk["klayout_drc"] = {"ok": sum(counts.values()) == 0, "errors": sum(counts.values()),
                              "rules": dict(counts)}
    except RuntimeError as e:
        chk["klayout_drc"] = {"ok": False, "error": str(e)}
    nets = [str(xschem_netlist(ROOT / "cells" / c / f"{c}.sch", work / "xs", f"{c}.spice")) for c in cells]
    rpt = work / "lvs.out"
    _, log = sh(["netgen", "-batch", "source", str(ROOT / "flow/pnr/block_lvs.tcl")], work / "lvs.log",
                {"LAYOUT": str(work / f"{design}.lvs.spice"), "TOP": design,
                 "VERILOG": str(work / f"{design}_pg.v"), "CELL_NETLISTS": " ".join(nets),
                 "REPORT": str(rpt)})
    js = rpt.with_suffix(".json")
    if rpt.exists() and js.exists():
        ok, why = verdict(rpt.read_text() + log, json.loads(js.read_text()))
    else:
        ok, why = False, "netgen produced no report"
    chk["lvs"] = {"ok": ok, "result": why}
    return finish(res, work, t0)


def finish(res, work, t0):
    res["ok"] = all(c["ok"] for c in res["checks"].values()) and len(res["checks"]) == 6
    res["seconds"] = round(time.time() - t0, 1)
    (work / "result.json").write_text(json.dumps(res, indent=1))
    return res


if __name__ == "__main__":
    r = run(sys.argv[1])
    for k, v in r["checks"].items():
        print(f"  {k:20s} {'pass' if v['ok'] else 'FAIL'}  {json.dumps({a: b for a, b in v.items() if a != 'ok'})}")
    print(f"BLOCK {r['block']} {'PASS' if r['ok'] else 'FAIL'} ({r['seconds']} s)")
    sys.exit(0 if r["ok"] else 1)
