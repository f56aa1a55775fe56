"""Generate a cell's .mag from cells/<cell>/layout.py:  python -m flow.layout.gen CELL OUT.mag"""
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def load_generator(cell):
    path = ROOT / "cells" / cell / "layout.py"
    spec = importlib.util.spec_from_file_location(f"layout_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def main(cell, out):
    layout = load_generator(cell).build()
    if layout.name != cell:
        raise SystemExit(f"{cell}/layout.py builds a cell named {layout.name}")
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
