"""fill_2: double-height filler, 2 sites: rails and wells only."""
from template.fill import build_fill

WIDTH = 0.92


def build():
    return build_fill("fill_2", WIDTH)
