"""fill_4 test: see template/fill_bench.py."""
from template.fill_bench import test  # noqa: F401
