# Vuscel

A SKY130 (sky130A) standard-cell library for a 0.5 V core domain (**VDDL**) beside a 1.8 V domain
(**VPWR**): low-voltage up-shifters, down-shifters, isolation clamps, a low-swing delay stage, the
physical cells around them, and the test structures that tell whether the shifters work at
VDDL = 0.5 V. The specification is `../shared/SPEC.md`.

## Two commands

```sh
make        # creates .venv from requirements.txt, builds and signs off every cell from source,
            # routes the blocks, prints the per-cell table and writes reports/signoff.md
make test   # the full CI check (pytest); .ci/run calls exactly this
```

`make -j$(nproc)` signs off cells in parallel. Other targets: `make cells`, `make <cell>`
(e.g. `make decap`), `make template-check`, `make block`, `make report`; developer targets
`make mags` (regenerate `cells/*/*.mag` from the generators) and `make lef` (commit Magic's LEFs).

## The tree

| where | what |
|---|---|
| `template/` | the template, one source of truth: SITE `vuscel_dh` (0.46 x 5.44), rails, VDDL met2 track, wells, implants, rail-contact grid; the `.mag` writer used by every generator |
| `cells/<cell>/` | `layout.py` (generator), `<cell>.mag` (committed layout source, regenerated and compared in CI), `<cell>.sch` (xschem, explicit supply pins), `bench.py` (the extracted test) |
| `flow/` | by step: `layout/` (generate), `drc/` (Magic and KLayout benches), `lvs/`, `extract/`, `lef/`, `pnr/` (OpenROAD, merge, block DRC/LVS), `characterize/` (ngspice runner), `signoff.py`, `template_check.py` |
| `lib/` | committed library views: `vuscel.lef` (with the SITE) and `lef/<cell>.lef` |
| `blocks/<block>/` | Verilog and `config.tcl` of each routed block |
| `loadmodel/` | issue 8: fit of the pMOS load and Eq. (2) of refs/000 |
| `tests/` | pytest; `tests/cases/` holds inputs the project wrote itself |
| `reports/` | generated reports (sign-off table, load model) |
| `build/` | everything generated (GDS, extraction, routed results); ignored |

## Template

Double-height cells, 5.44 um tall on SITE `vuscel_dh` (0.46 x 5.44, CLASS CORE): VGND met1 rails
(0.48 um) at y = 0 and 5.44, VPWR at y = 2.72; the VPWR n-well spans y = 1.305 .. 4.135 and runs
0.19 um past both edges as kit `sky130_fd_sc_hd` cells do; NSDM/PSDM hints run to the cell edges.
VDDL is a met2 bar centred at y = 1.02 (a met3 track in both R0 and MX: 1.02 and 4.42), 0.30 um
wide. A VDDL n-well is an island kept 1.46 um from each cell edge (1.27 um nwell.2a plus the 0.19 um
overhang of a neighbour's n-well). Rail li1-met1 contacts sit on the kit's grid (x = 0.23 + k 0.46)
so they line up with kit cells in the rows above and below. Signal pins are on li1.

## Sign-off per cell (`flow/signoff.py`)

1. the generator regenerates the committed `.mag` exactly;
2. Magic `drc(full)`: the cell between our `tap` and the kit's `tapvpwrvgnd_1` (per half), and an
   abutment array (R0/MY/MX/R180, kit `inv_1` on both sides, kit rows above and below) = 0 errors;
3. the kit's KLayout deck `sky130A_mr.drc` with `feol`, `beol`, `offgrid` on = 0;
4. netgen LVS against the xschem netlist, parsed strictly (property errors, pin or net mismatch fail;
   netgen always exits 0). Cells without devices (tap, fill) have their pin lists compared;
5. R+C extraction and the cell's own test at tt (25 C) and ss (-40 C): tap ties the wells (Magic
   reports VPB-VPWR and VNB-VGND shorted on a labelled copy); decap 20-45 fF measured by AC analysis on
   the extracted netlist (32 fF); fill has no devices and four separate ports;
6. Magic's LEF macro equals `lib/lef/<cell>.lef`; the template check (`flow/template_check.py`).

## Blocks

`blocks/physical`: kit flops and gates with our tap, decap and fill cells; OpenROAD floorplan,
placement (every double-height instance checked on an even unithd row), pdngen with a VDDL grid of
its own (met3 stripes at 1.02/4.42 on a 5.44 pitch, met4 straps) and a met2-met3 via dropped on each
VDDL pin, routing, merged GDS (fails on "Macro not found"), Magic full DRC, KLayout deck, netgen LVS
against `write_verilog -include_pwr_gnd`.

## Tools found (and substitutions)

Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, xschem 3.4.7, ngspice-45, OpenROAD 26Q2,
OpenSTA 3.1.0, Yosys 0.69, Icarus Verilog 13.0, Python 3.11.7; PDK sky130A at `$PDK_ROOT`,
OpenROAD-flow-scripts at `$FLOW_HOME` (for `def2stream.py` and the sky130hd platform files).
Python packages pinned in `requirements.txt` (numpy, scipy, matplotlib, pytest, pytest-xdist).
No substitutions so far.

## CI time

`make test` on this 8-core machine: about 1.5 minutes wall (see `.ci/run`, which prints it).
