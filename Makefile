# Vuscel: SKY130 low-voltage level-shifter library.  `make` builds and signs off every cell;
# `make test` is the full CI check.  Build output goes to build/.
PHYSICAL := tap decap fill_1 fill_2 fill_4
LOGIC    := isolo_1 isohi_1 lsdn_1 lsdn_2 lsup_mir_1 lsupiso_1 lsup_scl_1 lsup_scl_2 lsup_scl_4 lsup_cc_1 lsup_cc_2 scldly_1
CELLS    := $(PHYSICAL) $(LOGIC)
LOGIC_FULLSWING := $(filter-out scldly_1,$(LOGIC))
PY       := .venv/bin/python
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1
JOBS     ?= $(shell env -u OMP_NUM_THREADS nproc)
TIMED    := $(PY) -m flow.ci_timing run

.PHONY: blocks vmin faults-report not-kit all venv cells $(CELLS) signoff template-check lef mags block test report clean loadmodel vmin-cells vmin-kit kit transfer liberty liberty-build views views-build
all: cells template-check blocks report

venv: .venv/.installed
.venv/.installed: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# --- per-cell sign-off (make -j runs cells in parallel) ------------------------------
cells: $(CELLS)
	@$(PY) -m flow.report_signoff $(CELLS)
$(CELLS): venv
	@echo "[signoff] $@"
	-@$(PY) -m flow.signoff $@

# --- template check on the committed LEFs and layouts --------------------------------
template-check: venv
	$(PY) -m flow.template_check $(foreach c,$(CELLS),lib/lef/$(c).lef cells/$(c)/$(c).mag)

# --- developer targets: regenerate committed sources from the generators -------------
mags: venv
	for c in $(CELLS); do $(PY) -m flow.layout.gen $$c cells/$$c/$$c.mag; done
lef: venv
	for c in $(CELLS); do $(PY) -c 'import sys; from flow.lef.merge import macro; print(macro(open(sys.argv[1]).read()), end="")' build/$$c/$$c.lef > lib/lef/$$c.lef; done
	$(PY) -m flow.lef.merge lib/vuscel.lef $(foreach c,$(CELLS),lib/lef/$(c).lef)

# --- blocks: routed (physical, array32, allcells) and simulated (chain, rings) -----------
block: venv
	$(PY) -m flow.pnr.block blocks/physical
blocks: venv
	-$(PY) -m flow.pnr.block blocks/physical
	-$(PY) -m flow.pnr.block blocks/array32
	-$(PY) -m flow.pnr.block blocks/allcells
	-$(PY) -m blocks.chain.bench
	-$(PY) -m blocks.rings.bench
	$(PY) -m flow.report.blocks
# ring oscillators against VDDL (25 mV steps): reports/rings_vmin.md and .png
vmin: venv
	$(PY) -m blocks.rings.bench --vmin

# measurements behind the reports first (each writes build/), then the Markdown from them
report: venv loadmodel transfer vmin-cells vmin-kit
	$(MAKE) --no-print-directory kit
	@$(PY) -m flow.report_signoff $(CELLS)
	$(PY) -m flow.report.make_reports
	$(PY) -m flow.xor.not_kit
	$(PY) -m flow.report.faults

# --- measurements behind the reports ---------------------------------------------------
loadmodel: venv
	$(PY) loadmodel/fit_load.py
transfer: venv
	$(PY) -m flow.characterize.transfer
vmin-cells: venv
	$(PY) -m flow.characterize.vmin $(LOGIC_FULLSWING)
vmin-kit: venv
	$(PY) -m flow.characterize.vmin --kit
kit: venv
	$(PY) -m flow.characterize.kit_runs

# CI: rebuild every cell and the Liberty from source (nothing cached), then pytest checks the
# results and runs the damage tests and blocks.
test: venv
	rm -rf $(foreach c,$(CELLS),build/$(c)/signoff.json build/$(c)/rc build/$(c)/$(c).sch.spice) build/char build/lib build/views build/blocks build/damage build/ci_timing.json build/pytest.xml build/faults build/resim
	$(TIMED) cells -- $(MAKE) --no-print-directory -k -j$(JOBS) $(CELLS)
	$(TIMED) liberty -- $(MAKE) --no-print-directory liberty-build
	$(TIMED) views -- $(MAKE) --no-print-directory views-build
	$(TIMED) pytest -- $(PY) -m pytest -n $(JOBS) -q --junitxml build/pytest.xml tests
	$(PY) -m flow.report.faults
	$(PY) -m flow.ci_timing report build/ci_timing.md

# --- Liberty (both corners) from the extracted netlists ---------------------------------
# every full-swing logic cell is timed; scldly_1 (differential low-swing) is listed untimed
LIBERTY_CELLS := isolo_1 isohi_1 lsdn_1 lsdn_2 lsup_mir_1 lsupiso_1 lsup_scl_1 lsup_scl_2 lsup_scl_4 lsup_cc_1 lsup_cc_2
liberty-build: venv
	$(PY) -m flow.characterize.run build/lib $(LIBERTY_CELLS) --untimed scldly_1 --physical $(PHYSICAL)
liberty: liberty-build
	cp build/lib/*.lib lib/

# --- one Verilog file of models and one CDL of the schematics -------------------------
views-build: venv
	$(PY) -m flow.views build/views $(CELLS)
views: views-build
	cp build/views/vuscel.v build/views/vuscel.cdl lib/

# --- fault campaign report (records from the damage tests) and the not-a-kit-cell XOR ---
faults-report: venv
	$(PY) -m flow.report.faults
not-kit: venv
	$(PY) -m flow.xor.not_kit

clean:
	rm -rf build
