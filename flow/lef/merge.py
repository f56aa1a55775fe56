"""Write the library LEF: the Vuscel SITE, then every cell's Magic-written macro (in cell order).

usage: python -m flow.lef.merge OUT.lef CELL.lef...
"""
import re
import sys
from pathlib import Path

from template import template as T

HEADER = f"""VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE {T.SITE_NAME}
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE {T.SITE_W:.2f} BY {T.CELL_H:.2f} ;
END {T.SITE_NAME}

"""


def macro(text):
    m = re.search(r"^MACRO (\S+)$.*?^END \1$", text, re.M | re.S)
    if not m:
        raise ValueError("no MACRO in LEF")
    return m.group(0) + "\n"


def main(out, lefs):
    body = "\n".join(macro(Path(f).read_text()) for f in lefs)
    Path(out).write_text(HEADER + body + "END LIBRARY\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
