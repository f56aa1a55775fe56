"""Per-stage timing of `make test`.

  python -m flow.ci_timing run STAGE -- CMD...   run CMD, append wall and CPU time to build/ci_timing.json
  python -m flow.ci_timing report [OUT.md]        print the summary (stages, and pytest per test file from
                                                  build/pytest.xml) and write it to OUT.md
"""
import json
import os
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOG = ROOT / "build" / "ci_timing.json"
JUNIT = ROOT / "build" / "pytest.xml"


def run(stage, cmd):
    t0 = time.time()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    rc = subprocess.call(cmd)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    rows = json.loads(LOG.read_text()) if LOG.exists() else []
    rows.append({"stage": stage, "wall_s": round(time.time() - t0, 1), "cpu_s": round(cpu, 1), "rc": rc})
    LOG.parent.mkdir(parents=True, exist_ok=True)
    LOG.write_text(json.dumps(rows, indent=1))
    print(f"[ci_timing] {stage}: {rows[-1]['wall_s']} s wall, {rows[-1]['cpu_s']} s CPU, rc {rc}", flush=True)
    return rc


def report(out=None):
    rows = json.loads(LOG.read_text()) if LOG.exists() else []
    lines = ["# CI timing (`make test`)", "",
             f"Measured on this run's machine: {os.cpu_count()} cores. CPU is user+system time of all child",
             "processes; on a 2-core machine the wall time is at least CPU / 2.", "",
             "| stage | wall (s) | CPU (s) | exit |", "|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['stage']} | {r['wall_s']} | {r['cpu_s']} | {r['rc']} |")
    wall = sum(r["wall_s"] for r in rows)
    cpu = sum(r["cpu_s"] for r in rows)
    lines += [f"| **total** | {wall:.0f} | {cpu:.0f} | |", "",
              f"Lower bound on a 2-core machine: {cpu / 2 / 60:.1f} min (budget 60 min).", ""]
    if JUNIT.exists():
        per = defaultdict(float)
        for tc in ET.parse(JUNIT).getroot().iter("testcase"):
            per[tc.get("classname", "?").split(".")[-1]] += float(tc.get("time", 0))
        lines += ["## pytest, summed test time per file (s)", "", "| file | time (s) |", "|---|---|"]
        for f, t in sorted(per.items(), key=lambda kv: -kv[1]):
            lines.append(f"| {f} | {t:.0f} |")
        lines.append("")
    text = "\n".join(lines)
    print(text)
    if out:
        Path(out).write_text(text)


if __name__ == "__main__":
    a = sys.argv[1:]
    if a[0] == "run":
        sys.exit(run(a[1], a[3:] if a[2] == "--" else a[2:]))
    report(a[1] if len(a) > 1 else None)
