"""fill_4: double-height filler, 4 sites: rails and wells only."""
from template.fill import build_fill

WIDTH = 1.84


def build():
    return build_fill("fill_4", WIDTH)
