"""flow/lef/check_pins: every committed LEF pin lies on its labelled net in the layout; a LEF copy with
a pin RECT moved off its shape (made here, under build/damage/) fails."""
import re

import pytest

from conftest import CELLS, ROOT
from flow.damage import DAMAGE, Record
from flow.lef.check_pins import check, main


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_pins_lie_on_their_nets(cell):
    assert check(ROOT / "lib/lef" / f"{cell}.lef", ROOT / "cells" / cell / f"{cell}.mag") == []


def pin_to_move(text):
    """(pin, first RECT line, moved line): the first signal pin, moved onto the first RECT of the next
    pin (another net) - or, in a cell without signal pins, VPWR's rail moved 0.72 um down."""
    pins = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.M | re.S)
    rect = {n: re.search(r"^\s*RECT .*;$", b, re.M).group(0) for n, b in pins}
    sig = [n for n, b in pins if "USE SIGNAL" in b]
    if sig:
        p = sig[0]
        other = [n for n, _ in pins if n not in (p, "VPB", "VNB") and "met" not in rect[n]]
        x1, y1, x2, y2 = map(float, rect[p].split()[1:5])
        ox, oy = map(float, rect[[n for n in sig if n != p][0] if len(sig) > 1 else other[0]].split()[1:3])
        new = (ox, oy, ox + x2 - x1, oy + y2 - y1)
    else:
        p = "VPWR"
        body = dict(pins)[p]
        rect[p] = re.search(r"LAYER met1 ;\n(\s*RECT .*;)$", body, re.M).group(1)
        x1, y1, x2, y2 = map(float, rect[p].split()[1:5])
        new = (x1, y1 - 0.72, x2, y2 - 0.72)
    indent = rect[p][:len(rect[p]) - len(rect[p].lstrip())]
    return p, rect[p], indent + "RECT " + " ".join(f"{v:.3f}" for v in new) + " ;"


@pytest.mark.parametrize("cell", CELLS)
def test_moved_lef_pin_fails(cell):
    text = (ROOT / "lib/lef" / f"{cell}.lef").read_text()
    pin, old, new = pin_to_move(text)
    with Record("lefpin", cell, f"pin {pin}: '{old.strip()}' -> '{new.strip()}'", ["check_pins"],
                classes=["lefpin"]) as rec:
        bad = DAMAGE / f"lefpin_{cell}" / f"{cell}.lef"
        bad.parent.mkdir(parents=True, exist_ok=True)
        assert old != new and old in text
        bad.write_text(text.replace(old, new, 1))
        errs = check(bad, ROOT / "cells" / cell / f"{cell}.mag")
        rec.check("check_pins", any(f"pin {pin} " in e and "is not on the" in e for e in errs), "; ".join(errs))
        assert any(f"pin {pin} " in e and "is not on the" in e for e in errs), errs


def test_cli_exit_status(capsys):
    assert main(["isolo_1"]) == 0
    bad = DAMAGE / "lefpin_cli" / "isolo_1.lef"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text((ROOT / "lib/lef/isolo_1.lef").read_text().replace("PIN A\n", "PIN NOPE\n").replace("END A\n", "END NOPE\n"))
    assert main(["--lef", str(bad), "--mag", str(ROOT / "cells/isolo_1/isolo_1.mag")]) == 1
    assert "pin NOPE has no port label" in capsys.readouterr().out
