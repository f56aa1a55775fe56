"""Characterize every logic cell on its Magic R+C netlist and write lib/<name>.lib for each corner.

usage: python -m flow.characterize.run OUTDIR CELL... [--physical CELL...] [--netlist CELL=PATH]
Needs build/<cell>/rc/<cell>.rc.spice (from flow.signoff) unless a netlist is given.
"""
import importlib.util
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from flow.characterize import charlib
from flow.characterize.logic_bench import subckt_ports
from flow.liberty import write_lib

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss")


def spec_of(cell):
    path = ROOT / "cells" / cell / "bench.py"
    s = importlib.util.spec_from_file_location(f"bench_{cell}", path)
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m.SPEC


def width_of(cell):
    from flow.layout.gen import load_generator
    return load_generator(cell).WIDTH


def job(args):
    kind, cell, corner, arc_i, netlist = args
    spec = spec_of(cell)
    work = ROOT / "build" / "char" / cell / corner
    if kind == "leak":
        return args, charlib.leakage(spec, cell, netlist, corner, work)
    arc = charlib.arcs(spec)[arc_i]
    return args, charlib.char_arc(spec, cell, netlist, corner, arc, work)


UNTIMED_NOTE = ("low-swing differential inputs: no NLDM timing here; its delay, swing and current "
                "are measured by cells/{cell}/bench.py and reported in reports/clamps_and_downshifters.md")


def main(outdir, cells, physical, netlists, jobs=None, untimed=()):
    jobs_list = []
    for cell in cells:
        net = netlists.get(cell, str(ROOT / "build" / cell / "rc" / f"{cell}.rc.spice"))
        for corner in CORNERS:
            jobs_list.append(("leak", cell, corner, None, net))
            for i in range(len(charlib.arcs(spec_of(cell)))):
                jobs_list.append(("arc", cell, corner, i, net))
    results = {}
    with ProcessPoolExecutor(jobs) as ex:
        for n, (args, res) in enumerate(ex.map(job, jobs_list), 1):
            results[args] = res
            print(f"[char {n}/{len(jobs_list)}] {args[1]} {args[2]} {args[0]} {args[3] if args[3] is not None else ''}",
                  flush=True)
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        data = {}
        for cell in cells:
            spec = spec_of(cell)
            net = netlists.get(cell, str(ROOT / "build" / cell / "rc" / f"{cell}.rc.spice"))
            arcs = [{"arc": a, "table": results[("arc", cell, corner, i, net)]}
                    for i, a in enumerate(charlib.arcs(spec))]
            cin = {}
            for a in arcs:
                cin.setdefault(a["arc"][0], round(a["table"][0]["cin"], 6))
            data[cell] = {"kind": "logic", "spec": spec, "area": round(width_of(cell) * 5.44, 4),
                          "ports": subckt_ports(net, cell), "arcs": arcs, "cin": cin,
                          "leakage": results[("leak", cell, corner, None, net)]}
        for cell in untimed:
            spec = spec_of(cell)
            ports = list(spec["inputs"]) + list(spec["outputs"]) + ["VPWR", "VGND", "VPB", "VNB"]
            data[cell] = {"kind": "untimed", "spec": spec, "area": round(width_of(cell) * 5.44, 4),
                          "ports": ports, "note": UNTIMED_NOTE.format(cell=cell)}
        for cell in physical:
            ports = ["VPWR", "VGND"] + (["VPB", "VNB"] if cell != "tap" else [])
            data[cell] = {"kind": "physical", "spec": {}, "area": round(width_of(cell) * 5.44, 4),
                          "ports": ports}
        name = write_lib.lib_name(corner)
        write_lib.write(corner, data, out / f"{name}.lib")
        dump = {c: {k: v for k, v in d.items() if k != "spec"} for c, d in data.items()}
        (ROOT / "build" / "char").mkdir(parents=True, exist_ok=True)
        (ROOT / "build" / "char" / f"{name}.json").write_text(json.dumps(dump, indent=1, default=str))
        print(f"wrote {out / (name + '.lib')}")


if __name__ == "__main__":
    args = sys.argv[1:]
    outdir = args.pop(0)
    cells, physical, nets, untimed, mode = [], [], {}, [], "cells"
    for a in args:
        if a == "--untimed":
            mode = "untimed"
        elif a == "--physical":
            mode = "physical"
        elif a == "--netlist":
            mode = "netlist"
        elif mode == "netlist":
            c, p = a.split("=", 1)
            nets[c] = p
        elif mode == "physical":
            physical.append(a)
        elif mode == "untimed":
            untimed.append(a)
        else:
            cells.append(a)
    main(outdir, cells, physical, nets, untimed=untimed)
