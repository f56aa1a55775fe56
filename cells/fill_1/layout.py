"""fill_1: double-height filler, 1 site: rails and wells only."""
from template.fill import build_fill

WIDTH = 0.46


def build():
    return build_fill("fill_1", WIDTH)
