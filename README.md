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

`make -j$(nproc)` signs off cells in parallel. Targets:

| target | what |
|---|---|
| `make cells`, `make <cell>` | sign-off of every cell / one cell (e.g. `make lsup_scl_1`) |
| `make template-check` | the template check on the committed LEFs and layouts |
| `make liberty` | characterize (both corners) and copy the Liberty into `lib/` |
| `make views` | regenerate `lib/vuscel.v` (models) and `lib/vuscel.cdl` (schematics) |
| `make blocks` | route physical, array32, allcells; simulate chain and rings; `reports/blocks.md` |
| `make vmin` | ring oscillators against VDDL (25 mV steps): `reports/rings_vmin.md/.png` |
| `make vmin-cells`, `make vmin-kit` | minimum VDDL of each cell / of the kit's lpflow shifters, tt and ss |
| `make kit`, `make transfer` | the kit's lpflow cells on our benches; DC transfer plots |
| `make report` | all measurements above, then the Markdown reports from them |
| `make faults-report`, `make not-kit` | `reports/faults.md` from the damage tests' records; XOR against kit cells |
| `make mags`, `make lef` | developer: regenerate `cells/*/*.mag` / commit Magic's LEFs |

## Cells

| cell | what | area (um2) |
|---|---|---|
| tap, decap, fill_1/2/4 | double-height physical cells | |
| isolo_1, isohi_1 | isolation clamps, X = A & !ISO / X = A \| ISO, pfet_01v8_hvt clamps | 10.01, 12.51 |
| lsdn_1, lsdn_2 | down-shifters VPWR -> VDDL, VDDL stage in its own n-well | 30.03 |
| lsup_scl_1/2/4 | source-coupled up-shifters (lvt pair, linear pMOS loads, tail source) | 60.06 |
| lsup_cc_1/2 | cross-coupled up-shifters with a foot source | 47.55, 50.05 |
| lsup_mir_1 | Wilson current-mirror up-shifter | 47.55 |
| lsupiso_1 | source-coupled shifter whose ISO cuts the tail and clamps X | 50.05 |
| scldly_1 | low-swing differential delay stage (0.54 V swing tt, 0.44 V ss), chainable | 20.02 |

All 17 are signed off in CI (`LOGIC` and `PHYSICAL` in the Makefile); the 11 full-swing logic cells
are timed in the Liberty (`LIBERTY_CELLS`), scldly_1 is listed untimed (its differential low-swing
inputs are measured by its own bench). Cells with a VDDL island (lsdn, lsup_*) break the VPWR n-well
band: a block must place a tap on each side of them (the OpenROAD flow in `flow/pnr` does, and checks it).

Design notes: `cells/UPSHIFTERS_DESIGN.md`, `cells/CLAMPS_DOWNSHIFTERS_DESIGN.md`. Each signed-off
logic cell's `bench.py` holds its SPEC (function, supplies of each pin) used by the sign-off bench,
the characterizer and the Liberty writer.

## The tree

| where | what |
|---|---|
| `template/` | the template, one source of truth: SITE `vuscel_dh` (0.46 x 5.44), rails, VDDL met2 track, wells, implants, rail-contact grid; the `.mag` writer used by every generator |
| `cells/<cell>/` | `layout.py` (generator), `<cell>.mag` (committed layout source, regenerated and compared in CI), `<cell>.sch` (xschem, explicit supply pins), `bench.py` (the extracted test) |
| `flow/` | by step: `layout/` (generate), `drc/` (Magic and KLayout benches), `lvs/`, `extract/`, `lef/`, `pnr/` (OpenROAD, merge, block DRC/LVS), `characterize/` (ngspice runner), `signoff.py`, `template_check.py` |
| `lib/` | committed library views: `vuscel.lef` (with the SITE), `lef/<cell>.lef`, the two Liberty files, `vuscel.v` (models), `vuscel.cdl` (schematics) |
| `blocks/<block>/` | Verilog and `config.tcl` of each routed block (physical, array32, allcells); Verilog and `bench.py` of the simulated ones (chain, rings) |
| `loadmodel/` | issue 8: fit of the pMOS load and Eq. (2) of refs/000 |
| `tests/` | pytest; `tests/cases/` holds inputs the project wrote itself |
| `reports/` | generated reports: sign-off, up-shifters, clamps/down-shifters, comparison with the kit, blocks, ring VDDL sweep, faults, not-a-kit-cell XOR, CI timing |
| `build/` | everything generated (GDS, extraction, routed results); ignored |

## Template

Double-height cells, 5.44 um tall on SITE `vuscel_dh` (0.46 x 5.44, CLASS CORE): VGND met1 rails
(0.48 um) at y = 0 and 5.44, VPWR at y = 2.72; the VPWR n-well spans y = 1.305 .. 4.135 and runs
0.19 um past both edges as kit `sky130_fd_sc_hd` cells do; NSDM/PSDM hints run to the cell edges.
VDDL is a met2 bar centred at y = 1.02 (a met3 track in both R0 and MX: 1.02 and 4.42), 0.30 um
wide. A VDDL n-well is an island kept 1.46 um from each cell edge (1.27 um nwell.2a plus the 0.19 um
overhang of a neighbour's n-well). Rail li1-met1 contacts sit on the kit's grid (x = 0.23 + k 0.46)
so they line up with kit cells in the rows above and below. Signal pins are on li1. Threshold
implants (LVTN, HVTP) keep 0.19 um from the top and bottom edges, so cells facing each other across a
VGND rail keep the 0.38 um spacing (checked on each cell's GDS in sign-off).

## Sign-off per cell (`flow/signoff.py`)

1. the generator regenerates the committed `.mag` exactly;
2. Magic `drc(full)`: the cell between our `tap` and the kit's `tapvpwrvgnd_1` (per half), and an
   abutment array (R0/MY/MX/R180, kit `inv_1` on both sides, kit rows above and below) = 0 errors;
3. the kit's KLayout deck `sky130A_mr.drc` with `feol`, `beol`, `offgrid` on = 0; implant edge rule;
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
pins), output at 50 % of its own; slews 20-80 %. VPWR pins get a linear ramp on slews 0.05-4 ns;
VDDL pins their own grid (0.1-15 ns tt, 0.5-40 ns ss, as VDDL cells drive them) and the normalized
output edge of our lsdn_1 scaled to each slew (`flow/characterize/driver.py`): a 0.5 V edge has a long
subthreshold tail that a ramp misses (a ramp put the chain 17 % off its Liberty sum at ss; with the
driver shape it is within 4 %). One ngspice process per cell, arc and corner
loads the models once and sweeps the grid with `alterparam`/`reset`. The writer declares
`voltage_map` VPWR/VDDL/VGND, pg_pins (VPWR `std_cell_main_rail`), `related_power_pin` on every pin,
level-shifter and isolation attributes, `power_down_function`. `make test` regenerates both files
and requires them to equal the committed ones; OpenSTA must read them without a warning and time
a netlist of our and kit cells; `flow/liberty/lint.py` checks the two-supply attributes OpenSTA
ignores; one arc per cell is re-simulated at an off-grid point and must lie within 10 % of the table
(and a Liberty with a delay halved must be caught).

## Blocks (`make blocks`, all checked in `make test`; results in `reports/blocks.md`)

- `blocks/chain`: a cross-domain chain (lsdn -> lsup_scl -> lsdn -> lsup_cc -> ... ) with a kit mux
  selecting chain or bypass, simulated on the Magic R+C netlists plus kit netlists at tt and ss with
  VDDL 0.5 V; every net switches, chain minus bypass lies within 10 % of the Liberty sum at the
  simulated slews and loads (and a Liberty with halved delays is caught).
- `blocks/rings`: one ring per up-shifter topology (scl, cc, mir), each stage up- plus down-shifter,
  isolo_1 starts it, kit dfrtp flops divide by 2 and 4; oscillates at tt and ss. `make vmin` sweeps VDDL.
- `blocks/array32`: 32 lsup_scl_1 behind a kit decoder and mux tree, routed by OpenROAD with the VDDL
  grid, merged GDS clean in Magic DRC, the KLayout deck and netgen LVS; Icarus reads every address back.
- `blocks/allcells`: every one of the 17 cells among kit cells, routed, both DRC decks, LVS, OpenSTA
  with our Liberty and the kit's. It found a template bug now checked per cell: LVTN near the top/bottom
  edge (lvtn.2 across a shared rail between different cells).
- `blocks/physical`: kit flops and gates with our tap, decap and fill cells.

The routed flow: OpenROAD floorplan, placement (double-height instances on even unithd rows; a kit tap
beside each side of a cell whose VDDL island breaks the n-well band), pdngen with a VDDL grid of its
own (met3 stripes at 1.02/4.42 on a 5.44 pitch, met4 straps) and a met2-met3 via on each VDDL pin,
routing, merged GDS (fails on "Macro not found"), Magic full DRC, KLayout deck, netgen LVS against
`write_verilog -include_pwr_gnd`.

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
  15-20 ns / 107-137 ns for cc; wiring capacitance on the 50-250 nA nodes dominates.
- The kit's lpflow_lsbuf_lh_isowell_tap_1/2/4 do not switch at VDDL 0.5 V on our bench (minimum
  0.900 V tt, 0.975 V ss), nor does lpflow_lsbuf_lh_hl_isowell_tap_1/2 as a down-shifter; the
  comparison report lists them at their own minimum VDDL as well.
- Cells with a VDDL island break the VPWR n-well band; blocks need a kit tap on each side of them
  (placed by our OpenROAD script). A library user with another flow must do the same.
- The ring oscillators use kit dfrtp_1 (with reset) as dividers: dfxtp started half-way and miscounted.
- The kit has no -40 C Liberty at 1.80 V; the chain's kit mux term at ss uses ss_n40C_1v76.
