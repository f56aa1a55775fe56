`fit_load.py` fits beta and VT of the pMOS load (pfet_01v8, geometry of MLP in `cells/lsup_scl_1/lsup_scl_1.sch`, or `--w/--l/--nf`) from ngspice linear-region sweeps at tt 25 C and ss -40 C, and compares Eq. (2) V(X) with ngspice for X*I0, X = 0..4.
Run `.venv/bin/python loadmodel/fit_load.py [--outdir reports] [--build build/loadmodel] [--i0 A]` → `reports/load_model.md`, `reports/load_model.png`; test: `pytest tests/test_load_model.py`.
