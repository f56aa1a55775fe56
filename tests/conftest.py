import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def cells_in_makefile(var):
    """The cell lists are defined once, in the Makefile."""
    import re
    text = (ROOT / "Makefile").read_text()
    return re.search(rf"^{var}\s*:=(.*)$", text, re.M).group(1).split()


PHYSICAL = cells_in_makefile("PHYSICAL")
LOGIC = cells_in_makefile("LOGIC")
CELLS = PHYSICAL + LOGIC
