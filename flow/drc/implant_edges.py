"""Template rule on a cell's GDS: every LVTN/HVTP shape keeps IMPLANT_EDGE_KEEPOUT from the cell's top
and bottom edges (y = 0 and CELL_H).  KLayout (batch, Ruby) reads the GDS; returns a list of errors."""
import subprocess
import sys
import tempfile
from pathlib import Path

from template import template as T

SCRIPT = """
ly = RBA::Layout.new; ly.read($gds)
top = ly.cell($top)
raise "no cell #{$top}" if top.nil?
[%s].each do |n, l, d|
  li = ly.find_layer(l, d)
  next if li.nil?
  RBA::Region.new(top.begin_shapes_rec(li)).merged.each do |p|
    b = p.bbox
    puts "IMPLANT #{n} #{b.bottom * ly.dbu} #{b.top * ly.dbu} #{b.left * ly.dbu} #{b.right * ly.dbu}"
  end
end
puts "IMPLANT_END"
"""


def check(gds, top):
    layers = ", ".join(f'["{n}", {l}, {d}]' for n, (l, d) in T.IMPLANT_LAYERS.items())
    with tempfile.NamedTemporaryFile("w", suffix=".rb", delete=False) as f:
        f.write(SCRIPT % layers)
    p = subprocess.run(["klayout", "-b", "-r", f.name, "-rd", f"gds={gds}", "-rd", f"top={top}"],
                       capture_output=True, text=True)
    Path(f.name).unlink()
    if "IMPLANT_END" not in p.stdout:
        raise RuntimeError(f"implant edge check did not run on {gds}: {p.stderr[-300:]}")
    errs = []
    k, h = T.IMPLANT_EDGE_KEEPOUT, T.CELL_H
    for line in p.stdout.splitlines():
        if line.startswith("IMPLANT "):
            _, n, y0, y1, x0, x1 = line.split()
            y0, y1 = float(y0), float(y1)
            if y0 < k - 1e-6 or y1 > h - k + 1e-6:
                errs.append(f"{n} at y {y0:.3f}..{y1:.3f} (x {float(x0):.3f}..{float(x1):.3f}) is closer than "
                            f"{k} um to the top or bottom edge")
    return errs


if __name__ == "__main__":
    e = check(sys.argv[1], sys.argv[2])
    print("\n".join(e) or "implant edges ok")
    sys.exit(1 if e else 0)
