# CI timing (`make test`)

`make test` prints `[ci_timing]` per stage and writes `build/ci_timing.md` (stages plus pytest time per
test file from `build/pytest.xml`; `python -m flow.ci_timing report`). CPU is user+system time of all
child processes; on a 2-core machine the wall time is at least CPU / 2. Runs on this 8-core machine, clean clones:

| run | stage | wall (s) | CPU (s) | result |
|---|---|---|---|---|
| 1: machine loaded (load ~20-30 from other measurements), ngspice with default OpenMP threads | cells | 976 | 3886 | pass |
| | liberty | 345 | 1966 | pass |
| | pytest (-n 8) | 221 | 1287 | 2 failed (Liberty text differed from the committed one: Magic extresist followed ASLR) |
| 2: after the determinism fixes (Magic under setarch -R, OMP_NUM_THREADS=1) | cells | 684 | 1127 | pass |
| | liberty | 215 | 1703 | pass; Liberty and views equal to the committed ones |
| | pytest | ran with -n 1 (see below) | | |

Run 2 exported OMP_NUM_THREADS=1 from the Makefile, and GNU `nproc` honours it, so JOBS became 1
(cells with -j1, pytest with one worker). The Makefile now takes JOBS from `env -u OMP_NUM_THREADS nproc`.
From run 1 (the heaviest CPU figures): 3886 + 1966 + 1287 s = 119 CPU-min, i.e. about 60 min on 2
cores as an upper estimate under load. Run 2's cells stage ran as a single job (-j1) and took 684 s
wall; its cells + liberty took 47 CPU-min, so with run 1's pytest (21 CPU-min) about 35 min on 2 cores. A clean per-stage table with
the fixed JOBS is the next CI's `build/ci_timing.md`.
