"""DRC test benches around one cell, written as .mag files that `use` the cell and kit cells.

tapbench: our tap | CELL | kit tapvpwrvgnd_1 in each half (the second one flipped).
abutment: three double rows (upright, flipped, upright); the cell abuts itself in R0, MY, MX and R180, and kit cells
(inv_1 per half, taps) on both sides; kit inv_1 rows share the outer VGND rails above and below.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from template import template as T  # noqa: E402
from template.maglayout import u  # noqa: E402

KIT = {"sky130_fd_sc_hd__tapvpwrvgnd_1": 0.46, "sky130_fd_sc_hd__inv_1": 1.38}
KIT_H = T.HALF_H


class Bench:
    def __init__(self, name):
        self.name, self.uses, self.n = name, [], 0

    def place(self, cell, w, h, x, y, orient="R0"):
        W, H, X, Y = u(w), u(h), u(x), u(y)
        a, c, e, f = {"R0": (1, X, 1, Y), "MX": (1, X, -1, Y + H),
                      "MY": (-1, X + W, 1, Y), "R180": (-1, X + W, -1, Y + H)}[orient]
        self.n += 1
        self.uses.append(f"use {cell} {cell.split('__')[-1]}_{self.n}\ntimestamp 0\n"
                         f"transform {a} 0 {c} 0 {e} {f}\nbox 0 0 {W} {H}")

    def kit_pair(self, cell, x, y):
        """A kit single-height cell in both halves of a double row at (x, y)."""
        self.place(cell, KIT[cell], KIT_H, x, y, "R0")
        self.place(cell, KIT[cell], KIT_H, x, y + KIT_H, "MX")
        return KIT[cell]

    def text(self):
        return "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n" + "\n".join(self.uses) + "\n<< end >>\n"


def tapbench(cell, width, tap_w):
    b = Bench(f"{cell}_tapbench")
    x = 0.0
    if cell != "tap":
        b.place("tap", tap_w, T.CELL_H, x, 0)
        x += tap_w
    b.place(cell, width, T.CELL_H, x, 0)
    x += width
    b.kit_pair("sky130_fd_sc_hd__tapvpwrvgnd_1", x, 0)
    return b


def abutment(cell, width, tap_w):
    b = Bench(f"{cell}_abut")
    # three double rows: a flipped row between two upright ones, so that whatever a cell has near
    # its top or bottom edge faces its own mirror image across a shared VGND rail
    for row, orients in ((0, ("R0", "MY")), (1, ("MX", "R180")), (2, ("R0", "MY"))):
        y = row * T.CELL_H
        x = b.kit_pair("sky130_fd_sc_hd__tapvpwrvgnd_1", 0, y)
        x += b.kit_pair("sky130_fd_sc_hd__inv_1", x, y)
        for o in orients:
            b.place(cell, width, T.CELL_H, x, y, o)
            x += width
        x += b.kit_pair("sky130_fd_sc_hd__inv_1", x, y)
        b.place("tap", tap_w, T.CELL_H, x, y, "R0")
    # kit rows sharing the outer VGND rails: below row 0 (flipped) and above row 1, each with a kit tap
    tapk, inv = "sky130_fd_sc_hd__tapvpwrvgnd_1", KIT["sky130_fd_sc_hd__inv_1"]
    b.place(tapk, KIT[tapk], KIT_H, 0, -KIT_H, "MX")
    b.place(tapk, KIT[tapk], KIT_H, 0, 3 * T.CELL_H, "R0")
    xk, n = KIT[tapk], 0
    while xk + inv <= x + tap_w + 1e-6:
        kit = tapk if n % 6 == 5 else "sky130_fd_sc_hd__inv_1"   # a kit tap every ~8 um (LU rules)
        b.place(kit, KIT[kit], KIT_H, xk, -KIT_H, "MX")
        b.place(kit, KIT[kit], KIT_H, xk, 3 * T.CELL_H, "R0")
        xk += KIT[kit]
        n += 1
    return b


def main(cell, width, outdir):
    from flow.layout.gen import load_generator
    tap_w = load_generator("tap").WIDTH
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    benches = [tapbench(cell, width, tap_w), abutment(cell, width, tap_w)]
    # both benches side by side, 10 um apart: one GDS for one KLayout run
    both = Bench(f"{cell}_drcset")
    both.place(benches[0].name, 1, 1, 0, 0)
    both.place(benches[1].name, 1, 1, tap_w + width + 0.46 + 10, 0)
    for bench in benches + [both]:
        (out / f"{bench.name}.mag").write_text(bench.text())


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
