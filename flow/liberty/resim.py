"""Re-simulate one arc per cell at an off-grid slew/load point and compare with the Liberty table
(bilinear interpolation): every delay must lie within 10 %.
usage: python -m flow.liberty.resim LIB CORNER CELL...   (exit 1 if any cell is off)"""
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from flow.characterize import charlib
from flow.characterize.run import spec_of
from flow.liberty.lint import parse, sub

ROOT = Path(__file__).resolve().parents[2]
LOAD_PF = 0.0035      # between grid points of LOADS_PF


def point(spec, inp, corner):
    """(slew ns, load pF) off the grid in both indices: the geometric mean of the pin's 2nd and 3rd slews"""
    sl = charlib.slews(spec, inp, corner)
    return round((sl[1] * sl[2]) ** 0.5, 4), LOAD_PF
TOL = 0.10


def table_value(timing, name, slew, load):
    t = sub(timing, name)[0]
    i1 = np.array([float(v) for v in t["attrs"]["index_1"][0].split(",")])
    i2 = np.array([float(v) for v in t["attrs"]["index_2"][0].split(",")])
    vals = np.array([[float(v) for v in row.split(",")] for row in t["attrs"]["values"]])
    j = np.searchsorted(i1, slew) - 1
    k = np.searchsorted(i2, load) - 1
    a = (slew - i1[j]) / (i1[j + 1] - i1[j])
    b = (load - i2[k]) / (i2[k + 1] - i2[k])
    return ((1 - a) * (1 - b) * vals[j, k] + a * (1 - b) * vals[j + 1, k] + (1 - a) * b * vals[j, k + 1]
            + a * b * vals[j + 1, k + 1])


def check_cell(args):
    lib_path, corner, cell = args
    lib = parse(Path(lib_path).read_text())
    c = [x for x in sub(lib, "cell") if x["args"][0] == cell][0]
    spec = spec_of(cell)
    arc = charlib.arcs(spec)[0]
    inp, out = arc[0], arc[1]
    pin = [p for p in sub(c, "pin") if p["args"][0] == out][0]
    timing = [t for t in sub(pin, "timing") if t["attrs"]["related_pin"] == inp][0]
    net = str(ROOT / "build" / cell / "rc" / f"{cell}.rc.spice")
    pt = point(spec, inp, corner)
    sim = charlib.char_arc(spec, cell, net, corner, arc, ROOT / "build" / "resim" / cell / corner,
                           points=[pt])[0]
    res = {}
    for key, tab in (("rise_delay", "cell_rise"), ("fall_delay", "cell_fall")):
        lib_v = table_value(timing, tab, *pt)
        err = abs(lib_v - sim[key]) / sim[key]
        res[tab] = {"lib": round(lib_v, 5), "sim": round(sim[key], 5), "err": round(err, 4), "ok": err <= TOL}
    return cell, f"{inp}->{out}", res


def main(lib, corner, cells):
    bad = 0
    with ProcessPoolExecutor() as ex:
        for cell, arc, res in ex.map(check_cell, [(lib, corner, c) for c in cells]):
            for tab, r in res.items():
                print(f"RESIM {cell} {arc} {tab} lib={r['lib']} sim={r['sim']} err={r['err'] * 100:.1f}% "
                      f"{'ok' if r['ok'] else 'FAIL'}")
                bad += not r["ok"]
    return bad


if __name__ == "__main__":
    sys.exit(1 if main(sys.argv[1], sys.argv[2], sys.argv[3:]) else 0)
