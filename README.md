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
(e.g. `make decap`), `make template-check`, `make block`, `make report` (reports from measured
data), `make liberty` (characterize and commit the Liberty files), `make vmin-cells` (minimum VDDL of
each VDDL cell, 25 mV steps, tt and ss), `make vmin-kit` and `make kit` (the kit's lpflow cells on
the same benches); developer targets `make mags` (regenerate `cells/*/*.mag` from the generators)
and `make lef` (commit Magic's LEFs).

## Cells

| cell | what | status |
|---|---|---|
| tap, decap, fill_1/2/4 | double-height physical cells | signed off in CI |
| isolo_1, isohi_1 | isolation clamps, X = A & !ISO / X = A \| ISO, pfet_01v8_hvt clamps | signed off in CI, in the Liberty |
| lsdn_1, lsdn_2 | down-shifters VPWR -> VDDL, VDDL stage in its own n-well | signed off in CI; not yet in the Liberty |
| lsup_mir_1, lsupiso_1 | up-shifters VDDL -> VPWR (Wilson mirror; source-coupled with ISO cutting the tail) | signed off in CI; not yet in the Liberty |
| lsup_scl_1/2/4, lsup_cc_1/2 | up-shifters (source-coupled; cross-coupled) | laid out and signed off per cell, not yet in CI's `LOGIC` |
| scldly_1 | low-swing differential delay stage (0.54 V swing tt, 0.44 V ss) | laid out; out of `LOGIC` until its load-gate poly contacts move >= 0.37 um from the left edge (template edge rule) |

`LOGIC` in the Makefile lists the cells CI signs off; `LIBERTY_CELLS` those characterized into
`lib/*.lib`.

Design notes: `cells/UPSHIFTERS_DESIGN.md`, `cells/CLAMPS_DOWNSHIFTERS_DESIGN.md`. Each signed-off
logic cell's `bench.py` holds its SPEC (function, supplies of each pin) used by the sign-off bench,
the characterizer and the Liberty writer.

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

## Liberty (`lib/vuscel__tt_025C_1v80_vddl0v50.lib`, `lib/vuscel__ss_n40C_1v80_vddl0v50.lib`)

`flow/characterize` runs ngspice on each cell's Magic R+C netlist: 5 input slews x 5 loads for
every arc (cell_rise/fall, rise/fall_transition, internal energy), leakage per input state and
supply (DC), input capacitance. Input crossings at 50 % of the pin's own supply (VDDL/2 for VDDL
pins), output at 50 % of its own; slews 20-80 %. One ngspice process per cell, arc and corner
loads the models once and sweeps the grid with `alterparam`/`reset`. The writer declares
`voltage_map` VPWR/VDDL/VGND, pg_pins (VPWR `std_cell_main_rail`), `related_power_pin` on every pin,
level-shifter and isolation attributes, `power_down_function`. `make test` regenerates both files
and requires them to equal the committed ones; OpenSTA must read them without a warning and time
a netlist of our and kit cells; `flow/liberty/lint.py` checks the two-supply attributes OpenSTA
ignores; one arc per cell is re-simulated at an off-grid point and must lie within 10 % of the table
(and a Liberty with a delay halved must be caught).

## Blocks

`blocks/allcells`: isolo_1, isohi_1, lsdn_1/2, lsup_mir_1, lsupiso_1 among kit cells, with a
1.8 V -> VDDL -> 1.8 V path and the VDDL grid; LVS matching proves each VDDL pin is reached by its
via and stripe. This block found two template bugs, now rules with checks: VDDL islands facing each
other across a shared VGND rail (nwell.2a; islands now keep 0.635 um from top/bottom, and the
abutment bench stacks a flipped row between two upright ones) and a poly contact near a side edge
meeting a kit neighbour's NPC (npc.2; poly contacts now keep 0.37 um from side edges).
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

`make test` rebuilds every cell and the Liberty from source, then runs pytest (checks of those
results, damage and fault tests, blocks). On a clean clone on this 8-core machine: 209 s wall
(`.ci/run` prints it); with other jobs running, 6.5 minutes wall and about 33 CPU-minutes, so
roughly 20 minutes on 2 cores.

## Deviations and open points

- Up-shifters: at VDDL = 0.5 V an lvt nMOS gate is in deep subthreshold (tens of nA at ss/-40 C), so
  the plain cross-coupled shifter and an SCL stage with only linear loads do not work; the designs
  keep the paper's linear-region loads and add a pMOS current mirror (scl), head-current limiters
  (cc), see `cells/UPSHIFTERS_DESIGN.md`. The scl tail gate is tied to VPWR (a VDDL-gated tail was
  twice as slow); lsupiso_1 gates it with ISO.
- lsdn_1/2 use hand-set implant hints around their VDDL island (both DRC decks clean).
- Extracted up-shifter delays at VDDL 0.5 V: 7-10 ns (tt) and 42-82 ns (ss) for scl/mir/iso,
  15-20 ns / 110-137 ns for cc; wiring capacitance on the 50-250 nA nodes dominates.
- The kit's lpflow_lsbuf_lh_isowell_tap_1/2/4 do not switch at VDDL 0.5 V on our bench; their
  minimum is 0.900 V (tt) and 0.975 V (ss).
