"""netgen LVS of a Magic-extracted cell against its xschem netlist, parsed strictly.

netgen exits 0 whatever the result: we pass only when the last 'Final result' says
'Circuits match uniquely.', no property errors are reported, and the top cell's JSON shows
no bad nets/elements, no property errors and identical pin lists.
usage: python flow/lvs/lvs.py LAYOUT.spice SCHEMATIC.spice CELL OUTPREFIX
"""
import json
import os
import subprocess
import sys
from pathlib import Path

SETUP = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"


def verdict(report_text, js):
    """Return (ok, reason) from netgen's text report and JSON."""
    if "Final result:" not in report_text:
        return False, "netgen wrote no final result"
    final = report_text.rsplit("Final result:", 1)[1]
    if "Property errors were found" in final or "Property errors were found" in report_text:
        return False, "property errors"
    if "Circuits match uniquely." not in final:
        line = final.strip().splitlines()[0] if final.strip() else "?"
        return False, f"no unique match: {line}"
    top = js[-1]
    for key in ("badnets", "badelements", "properties"):
        if top.get(key):
            return False, f"JSON {key} not empty"
    pins = top.get("pins")
    if pins and len(pins) == 2 and sorted(pins[0]) != sorted(pins[1]):
        return False, f"pin lists differ: {pins[0]} vs {pins[1]}"
    return True, "match"


def run(layout, schematic, cell, outprefix):
    out = Path(outprefix)
    rpt, js = out.with_suffix(".out"), out.with_suffix(".json")
    for f in (rpt, js):
        f.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}", str(SETUP),
           str(rpt), "-json"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    out.with_suffix(".log").write_text(p.stdout + p.stderr)
    if not rpt.exists() or not js.exists():
        return False, "netgen produced no report"
    return verdict(rpt.read_text() + p.stdout, json.loads(js.read_text()))


if __name__ == "__main__":
    ok, why = run(*sys.argv[1:5])
    print(f"LVS {sys.argv[3]} {'match' if ok else 'FAIL'}: {why}")
    sys.exit(0 if ok else 1)
