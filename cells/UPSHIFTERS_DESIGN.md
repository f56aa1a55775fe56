# Up-shifters (VDDL 0.5 V -> VPWR 1.8 V): transistor-level design, pre-layout

Status: schematics, Verilog models and pre-layout benches for the 7 up-shifters. Layout is not done yet.
Every cell switches with full swing at **tt/25 C and ss/-40 C with VDDL = 0.50 V, VPWR = 1.80 V**.
The same holds at ff/sf/fs/ss/tt at -40/25/125 C and in 20-seed mismatch Monte Carlo runs (tt_mm, ss_mm).
The delay targets (< 5 ns at tt, < 20 ns at ss) are **not** all met; see section 1 and the tables.

Files per cell: `cells/<cell>/<cell>.sch` (xschem 3.4 text schematic), `<cell>.v`, `tb_<cell>.spice`.
Pins, in .subckt order: `A [ISO] X VDDL VPWR VGND VPB VNB`. All are explicit ipin/opin/iopin; there are no global supplies.
The VDDL-inverter pfet `MIP` has its bulk on VDDL (its own VDDL n-well). Every pfet_01v8 has its bulk on VPB, every nfet on VNB.

Netlist (LVS form), as checked: `xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --netlist_path /work/main/build/xs --netlist_filename <cell>.spice --tcl 'set lvs_netlist 1; set top_is_subckt 1' cells/<cell>/<cell>.sch`
gives `.subckt <cell> A [ISO] X VDDL VPWR VGND VPB VNB`, no `IS MISSING`, and the device count listed below.
The Verilog compiles with `iverilog` both with and without `-DUSE_POWER_PINS`.
The load-model script `loadmodel/fit_load.py --sch cells/lsup_scl_1/lsup_scl_1.sch` reads MLP as pfet_01v8 W=0.42 L=1 nf=1 and runs (output written to /tmp only).

## 1. Main finding: the 0.5 V input is in deep subthreshold, and that decides the topologies

Measured in ngspice with `combined/sky130.lib.spice`:
- **nfet_01v8_lvt at VGS = 0.5 V** gives, per device:
  - W=1, L=0.15: tt 0.26 uA, ss/-40 C 0.006 uA.
  - W=0.42, L=0.5: tt 0.27 uA, ss/-40 C 0.037 uA.
  - The lvt has a strong reverse-short-channel and narrow-width effect. At ss/-40 C, L=0.35-0.5 gives 5-6x the current of L=0.15. **The lvt inputs therefore use L=0.35/0.5, not the minimum.**
- **pfet_01v8 at VGS = -1.8 V** (a load or cross-coupled pfet with its gate at 0) is much stronger:
  - W=0.42, L=8 saturates at 1.3 uA (both tt and ss).
  - W=0.42, L=1 gives R_lin of about 40 kOhm.

Consequences:
1. **Plain cross-coupled shifter: fails even at tt/25 C** at VDDL = 0.5 V. Simulated with pfet L = 0.5, 2 and 4 um: X never switches. 0.5 V lvt pull-downs cannot beat a pfet whose gate is at 0 V.
2. **SCL with only the linear VGND-gated loads**, restored by a CMOS stage: cannot work. The pair current is 0.03-0.5 uA and the load is R_lin = 40-300 kOhm, so the swing is only 1-100 mV. No static CMOS stage restores that, and a second gain stage would need a bias and more devices.
3. What does work at ss/-40 C are **ratio-free current-steering structures**: the output node is charged by a mirrored copy of the 0.5 V-driven lvt current, and discharged by the other lvt device. Their speed is about C·ΔV/I, with I = 50-90 nA at ss/-40 C. That gives **20-35 ns at ss/-40 C (single-digit ns at tt)**, and this limit is set by the physics, not the sizing. The < 20 ns ss target is missed by 1.2-1.7x for SCL/mir. Widening the pair did not help (it loads A_N and DP).

Therefore:
- **SCL**: the differential pair and the linear loads MLP/MLN stay as in the paper (source VPWR, gate VGND, linear region, drop V(X) per Eq. 2). The restoring stage is a pMOS mirror (MMP diode, MMN) **in series below the loads**; it turns the current difference into a rail-to-rail node Y. Then Y -> Z -> X.
- **CC**: the cross-coupled pair stays. Each cross-coupled pfet is fed through a head pfet (MPH1/MPH2) whose current is mirrored (MPR) from a VDDL-biased lvt reference (MNR). The pull-up therefore tracks the 0.5 V pull-down over corners and mismatch (contention limiter). This costs 4 devices and a small static reference current.
- **mir**: a Wilson current mirror. It has no static current in either state (the output current is also the mirror's input current).

## 2. Cells

### lsup_scl_1 / _2 / _4: source-coupled (refs/000 §2.2 comparator with linear pMOS loads)

Topology:
- A -> VDDL inverter (MIP/MIN) -> A_N.
- lvt pair MDP (A) / MDN (A_N), common source TS, tail MTAIL.
- VPWR -> MLP (gate VGND, linear) -> NP -> MMP (diode, gate DP) -> DP -> MDP.
- VPWR -> MLN (gate VGND, linear) -> NN -> MMN (gate DP) -> Y <- MDN.
- A=1: the tail current flows through MLP/MMP and is mirrored by MMN into Y, and MDN is off, so Y = VPWR.
- A=0: MDN pulls Y to ~0 V and the mirror is off.
- Y -> MB1 (min inverter) -> Z -> MOP/MON -> X = A.

Other properties:
- The load drop is about 20 mV at tt (0.52 uA) and about 3.5 mV at ss (86 nA), so MLP/MLN are deep in the linear region.
- **MLP and MLN: pfet_01v8, W=0.42, L=1.0, nf=1, same geometry.**
- **Tail gating: MTAIL (nfet_01v8, W=0.42, L=0.15) has its gate tied to VPWR.** This is the §2.3 current-source gate with its control held permanently "active". The steered current is then set by the 0.5 V lvt input device.
  - Tail gate = VDDL (a true lvt current source biased by the low supply, off when VDDL collapses) was simulated. It was 1.8-2x slower (tt 7.0/7.8 ns, ss 41/50 ns) because the tail and the input device share the 0.5 V of gate drive, so I rejected it.
  - In lsupiso_1 the same device is gated by ISO_N.
- Static current: the tail current flows **only when A=1**. With A=0, Y sits at 0 V, so MDN has no VDS and DP is off. The cell draws 0.52 uA at tt and 86 nA at ss (2.1 uA at ff/125 C) from VPWR when A=1, and about 1-2 nA when A=0.
- Drive strength (differs only in the output stage):
  - _1: MOP 1.0 / MON 0.65.
  - _2: MOP 2.0 nf=2 / MON 1.3 nf=2.
  - _4: MOP 4.0 nf=2 / MON 1.3 nf=2 **plus MON2 1.3 nf=2** in parallel, one per nMOS row, so that each nMOS finger stays at 0.65 um. netgen merges the parallel pair.
  - MB1 stays at minimum in all three: a bigger MB1 loads Y and cost about 20 % at ss.

#### lsup_scl_1 (13 devices)

| name | model | W (total) um | L um | nf | D / G / S / B | role |
|---|---|---|---|---|---|---|
| MIP | pfet_01v8_lvt | 0.84 | 0.35 | 2 | A_N / A / VDDL / VDDL | VDDL inverter pull-up (VDDL n-well) |
| MIN | nfet_01v8_lvt | 0.84 | 0.35 | 2 | A_N / A / VGND / VNB | VDDL inverter pull-down |
| MDP | nfet_01v8_lvt | 0.84 | 0.5 | 2 | DP / A / TS / VNB | input pair (A) |
| MDN | nfet_01v8_lvt | 0.84 | 0.5 | 2 | Y / A_N / TS / VNB | input pair (A_N) |
| MTAIL | nfet_01v8 | 0.42 | 0.15 | 1 | TS / VPWR / VGND / VNB | gated tail current source |
| MLP | pfet_01v8 | 0.42 | 1.0 | 1 | NP / VGND / VPWR / VPB | linear-region load (gate VGND) |
| MLN | pfet_01v8 | 0.42 | 1.0 | 1 | NN / VGND / VPWR / VPB | linear-region load (gate VGND) |
| MMP | pfet_01v8 | 0.42 | 0.15 | 1 | DP / DP / NP / VPB | mirror, diode side |
| MMN | pfet_01v8 | 0.42 | 0.15 | 1 | Y / DP / NN / VPB | mirror, output side |
| MB1P | pfet_01v8 | 0.42 | 0.15 | 1 | Z / Y / VPWR / VPB | restoring inverter |
| MB1N | nfet_01v8 | 0.42 | 0.15 | 1 | Z / Y / VGND / VNB | restoring inverter |
| MOP | pfet_01v8 | 1.0 | 0.15 | 1 | X / Z / VPWR / VPB | output driver |
| MON | nfet_01v8 | 0.65 | 0.15 | 1 | X / Z / VGND / VNB | output driver |


lsup_scl_2 / _4 are identical except MOP/MON (and MON2 in _4), as listed above.

### lsupiso_1: source-coupled + isolation (the tail source cut off)

lsup_scl_1 plus three devices:
- ISO inverter MISP/MISN (VPWR level) -> ISO_N, which drives the MTAIL gate.
- Clamp MCL (nfet_01v8, gate ISO) from Y to VGND.

When **ISO=1**, the tail current is cut off and Y is clamped to 0, so **X = 0 (clamp value 0)**. With no current path, the mirror and loads carry nothing.
- Static current while isolated: VPWR 1-3 nA (tt/ss), 0.18 uA at ff/125 C (leakage). VDDL only leaks through the VDDL inverter.
- ISO=1 -> X=0 takes 0.11-0.17 ns. Release (ISO 1->0 with A=1): 3.5-4.4 ns at tt, 18-22 ns at ss.
- During isolation X stays at 0.000 V while A toggles.
- Verilog: `X = ISO ? 1'b0 : A`.
- Note: SPEC.md mentions pfet_01v8_hvt "in the clamps". This clamp pulls Y low, so it is an nfet_01v8. An hvt pfet clamp on Z would leave Y floating and give crowbar current in MB1.

#### lsupiso_1 (16 devices)

| name | model | W (total) um | L um | nf | D / G / S / B | role |
|---|---|---|---|---|---|---|
| MIP | pfet_01v8_lvt | 0.84 | 0.35 | 2 | A_N / A / VDDL / VDDL | VDDL inverter pull-up (VDDL n-well) |
| MIN | nfet_01v8_lvt | 0.84 | 0.35 | 2 | A_N / A / VGND / VNB | VDDL inverter pull-down |
| MDP | nfet_01v8_lvt | 0.84 | 0.5 | 2 | DP / A / TS / VNB | input pair (A) |
| MDN | nfet_01v8_lvt | 0.84 | 0.5 | 2 | Y / A_N / TS / VNB | input pair (A_N) |
| MTAIL | nfet_01v8 | 0.42 | 0.15 | 1 | TS / ISO_N / VGND / VNB | gated tail current source |
| MLP | pfet_01v8 | 0.42 | 1.0 | 1 | NP / VGND / VPWR / VPB | linear-region load (gate VGND) |
| MLN | pfet_01v8 | 0.42 | 1.0 | 1 | NN / VGND / VPWR / VPB | linear-region load (gate VGND) |
| MMP | pfet_01v8 | 0.42 | 0.15 | 1 | DP / DP / NP / VPB | mirror, diode side |
| MMN | pfet_01v8 | 0.42 | 0.15 | 1 | Y / DP / NN / VPB | mirror, output side |
| MISP | pfet_01v8 | 0.42 | 0.15 | 1 | ISO_N / ISO / VPWR / VPB | ISO inverter |
| MISN | nfet_01v8 | 0.42 | 0.15 | 1 | ISO_N / ISO / VGND / VNB | ISO inverter |
| MCL | nfet_01v8 | 0.42 | 0.15 | 1 | Y / ISO / VGND / VNB | isolation clamp Y=0 (X=0) |
| MB1P | pfet_01v8 | 0.42 | 0.15 | 1 | Z / Y / VPWR / VPB | restoring inverter |
| MB1N | nfet_01v8 | 0.42 | 0.15 | 1 | Z / Y / VGND / VNB | restoring inverter |
| MOP | pfet_01v8 | 1.0 | 0.15 | 1 | X / Z / VPWR / VPB | output driver |
| MON | nfet_01v8 | 0.65 | 0.15 | 1 | X / Z / VGND / VNB | output driver |


### lsup_cc_1 / _2: cross-coupled pMOS (rival topology), contention-limited

Topology:
- Pull-downs: MNA (A) on QN and MNB (A_N) on Q, both nfet_01v8_lvt W=0.84 nf=2 L=0.5. They share the foot node FT.
- **Foot: MTAIL (nfet_01v8, W=0.42, L=0.15), gate tied to VPWR.** The node FT is the "tail-source node" of the SPEC fault list.
- Cross-coupled MPC1/MPC2 (pfet_01v8, W=0.42, L=0.15). Their sources are SH1/SH2.
- Heads MPH1/MPH2 (pfet_01v8, W=0.42, L=0.5) are biased by the diode MPR (W=0.84, L=0.5). MPR carries the reference current of MNR (nfet_01v8_lvt, W=0.42, L=0.5, **gate on VDDL**).
- Q -> Z -> X.

Why separate heads: with one shared head, the side being held low steals all the head current and the other side cannot rise (first try: tphl 127 ns at tt).

Static current:
- The MNR/MPR reference, in both states: 0.26 uA at tt, 34 nA at ss, 1.3 uA at ff/125 C.
- The latch itself draws no static current.

Delays: the pull-down has to overcome the head current, and Q can only rise after QN has fallen. This gives tt 11-12 ns and ss 49-75 ns; **both targets are missed.**

Minimum VDDL: 0.225 V functional at tt. The plain CC (no heads) does not work at 0.5 V even at tt.

lsup_cc_2 differs only in MOP 2.0 nf=2 / MON 1.3 nf=2.

#### lsup_cc_1 (15 devices)

| name | model | W (total) um | L um | nf | D / G / S / B | role |
|---|---|---|---|---|---|---|
| MIP | pfet_01v8_lvt | 0.84 | 0.35 | 2 | A_N / A / VDDL / VDDL | VDDL inverter pull-up (VDDL n-well) |
| MIN | nfet_01v8_lvt | 0.84 | 0.35 | 2 | A_N / A / VGND / VNB | VDDL inverter pull-down |
| MNA | nfet_01v8_lvt | 0.84 | 0.5 | 2 | QN / A / FT / VNB | pull-down (A) |
| MNB | nfet_01v8_lvt | 0.84 | 0.5 | 2 | Q / A_N / FT / VNB | pull-down (A_N) |
| MTAIL | nfet_01v8 | 0.42 | 0.15 | 1 | FT / VPWR / VGND / VNB | foot (tail) source |
| MPC1 | pfet_01v8 | 0.42 | 0.15 | 1 | QN / Q / SH1 / VPB | cross-coupled pull-up |
| MPC2 | pfet_01v8 | 0.42 | 0.15 | 1 | Q / QN / SH2 / VPB | cross-coupled pull-up |
| MPH1 | pfet_01v8 | 0.42 | 0.5 | 1 | SH1 / PB / VPWR / VPB | current-limited head |
| MPH2 | pfet_01v8 | 0.42 | 0.5 | 1 | SH2 / PB / VPWR / VPB | current-limited head |
| MPR | pfet_01v8 | 0.84 | 0.5 | 1 | PB / PB / VPWR / VPB | head bias diode |
| MNR | nfet_01v8_lvt | 0.42 | 0.5 | 1 | PB / VDDL / VGND / VNB | VDDL-biased reference |
| MB1P | pfet_01v8 | 0.42 | 0.15 | 1 | Z / Q / VPWR / VPB | restoring inverter |
| MB1N | nfet_01v8 | 0.42 | 0.15 | 1 | Z / Q / VGND / VNB | restoring inverter |
| MOP | pfet_01v8 | 1.0 | 0.15 | 1 | X / Z / VPWR / VPB | output driver |
| MON | nfet_01v8 | 0.65 | 0.15 | 1 | X / Z / VGND / VNB | output driver |


### lsup_mir_1: Wilson current-mirror up-shifter (rival topology)

Topology:
- MN1 (lvt, A) pulls NA.
- MPC (gate NA, source NB) passes the current of the diode MPB (W=0.84 nf=2) into Y.
- MPA (gate NB, W=0.42) mirrors it back into NA, so the output current is about 2x the input current.

How it switches:
- When Y reaches VPWR, the output current stops. MPB and MPA then carry nothing, so there is **no static current with A=1** as well as with A=0 (2.5-5 nA at tt/ss, leakage).
- When A falls, MN2 (A_N) pulls Y down. The transient fight current is mirrored by MPA into NA, which turns MPC off.

Y high is held through MPB/MPC at leakage level. X stays at 1.800 V at every corner tried, ff/125 C included.
A simple two-transistor mirror (no Wilson feedback) was about the same speed but draws 0.5 uA static with A=1, so I dropped it.

#### lsup_mir_1 (11 devices)

| name | model | W (total) um | L um | nf | D / G / S / B | role |
|---|---|---|---|---|---|---|
| MIP | pfet_01v8_lvt | 0.84 | 0.35 | 2 | A_N / A / VDDL / VDDL | VDDL inverter pull-up (VDDL n-well) |
| MIN | nfet_01v8_lvt | 0.84 | 0.35 | 2 | A_N / A / VGND / VNB | VDDL inverter pull-down |
| MN1 | nfet_01v8_lvt | 0.84 | 0.5 | 2 | NA / A / VGND / VNB | input (A) |
| MN2 | nfet_01v8_lvt | 0.84 | 0.5 | 2 | Y / A_N / VGND / VNB | input (A_N) |
| MPA | pfet_01v8 | 0.42 | 0.15 | 1 | NA / NB / VPWR / VPB | Wilson mirror (feedback) |
| MPB | pfet_01v8 | 0.84 | 0.15 | 2 | NB / NB / VPWR / VPB | Wilson mirror (diode) |
| MPC | pfet_01v8 | 0.42 | 0.15 | 1 | Y / NA / NB / VPB | Wilson mirror (output) |
| MB1P | pfet_01v8 | 0.42 | 0.15 | 1 | Z / Y / VPWR / VPB | restoring inverter |
| MB1N | nfet_01v8 | 0.42 | 0.15 | 1 | Z / Y / VGND / VNB | restoring inverter |
| MOP | pfet_01v8 | 1.0 | 0.15 | 1 | X / Z / VPWR / VPB | output driver |
| MON | nfet_01v8 | 0.65 | 0.15 | 1 | X / Z / VGND / VNB | output driver |


## 3. Pre-layout results (5 fF load, VDDL 0.50 V, VPWR 1.80 V)

Conventions:
- tplh/tphl run from A crossing VDDL/2 to X crossing 0.9 V. tr/tf are 10-90 % of 1.8 V.
- "lvs" = the xschem LVS netlist (`build/xs`, no junction caps), which is what `tb_<cell>.spice` includes.
- "full" = the xschem simulation netlist with the symbols' ad/as/pd/ps (junction caps). This is the more realistic pre-layout number.
- Static currents are averaged over the last 9 ns of each 200 ns state.
- X reached 1.800 V / 0.000 V in every run.
- Cin = charge drawn from the A source on the rising edge / 0.5 V.

| cell | corner | tplh lvs/full ns | tphl lvs/full ns | tr/tf (full) ns | I(VPWR) A=1 / A=0 | I(VDDL) A=1 / A=0 | Cin(A) |
|---|---|---|---|---|---|---|---|
| lsup_scl_1 | tt 25 | 3.89 / 4.63 | 4.15 / 4.87 | 0.21 / 0.18 | 521 nA / 1.9 nA | 2.2 nA / 0 | 4.2 fF |
| lsup_scl_1 | ss -40 | 19.3 / 23.2 | 25.5 / 29.9 | 0.68 / 0.61 | 86 nA / 1.1 nA | 0 / 0 | 3.4 fF |
| lsup_scl_2 | tt 25 | 3.93 / 4.68 | 4.24 / 4.97 | 0.18 / 0.18 | 521 nA / 2.2 nA | 2.2 nA / 0 | 4.2 fF |
| lsup_scl_2 | ss -40 | 19.6 / 23.5 | 25.9 / 30.3 | 0.59 / 0.61 | 86 nA / 1.1 nA | 0 / 0 | 3.4 fF |
| lsup_scl_4 | tt 25 | 4.04 / 4.80 | 4.42 / 5.17 | 0.17 / 0.19 | 521 nA / 2.4 nA | 2.2 nA / 0 | 4.2 fF |
| lsup_scl_4 | ss -40 | 20.0 / 23.9 | 26.6 / 31.1 | 0.59 / 0.69 | 86 nA / 1.1 nA | 0 / 0 | 3.4 fF |
| lsupiso_1 | tt 25 | 4.12 / 5.09 | 4.45 / 5.44 | 0.22 / 0.19 | 521 nA / 1.9 nA | 2.2 nA / 0 | 4.2 fF |
| lsupiso_1 | ss -40 | 20.8 / 26.1 | 27.2 / 33.2 | 0.71 / 0.64 | 86 nA / 1.1 nA | 0 / 0 | 3.4 fF |
| lsup_cc_1 | tt 25 | 11.1 / 12.3 | 9.3 / 10.8 | 0.38 / 0.22 | 258 nA / 258 nA | 2.2 nA / 0 | 4.8 fF |
| lsup_cc_1 | ss -40 | 67.5 / 75.4 | 48.5 / 57.6 | 1.36 / 0.75 | 34 nA / 34 nA | 0 / 0 | 3.9 fF |
| lsup_cc_2 | tt 25 | 11.2 / 12.4 | 9.4 / 10.9 | 0.33 / 0.21 | 258 nA / 258 nA | 2.2 nA / 0 | 4.8 fF |
| lsup_cc_2 | ss -40 | 67.9 / 75.8 | 49.0 / 58.0 | 1.26 / 0.76 | 34 nA / 34 nA | 0 / 0 | 3.9 fF |
| lsup_mir_1 | tt 25 | 4.34 / 5.22 | 6.40 / 7.34 | 0.23 / 0.19 | 5 nA / 1.7 nA | 2.2 nA / 0 | 4.8 fF |
| lsup_mir_1 | ss -40 | 28.0 / 34.4 | 29.1 / 32.8 | 0.86 / 0.65 | 3 nA / 1.5 nA | 0 / 0 | 3.8 fF |

lsupiso_1, isolation (lvs / full):

| corner | ISO↑ -> X=0 | ISO↓ -> X↑ (A=1) | X max while isolated | I(VPWR) iso, A=1 / A=0 | I(VDDL) iso, A=1 / A=0 |
|---|---|---|---|---|---|
| tt 25 | 0.11 / 0.13 ns | 3.5 / 4.4 ns | 0.000 V | 2-3 nA / 1-2 nA | 2.2 nA / 0 |
| ss -40 | 0.14 / 0.17 ns | 17.7 / 22.3 ns | 0.000 V | 1-2 nA / 1 nA | 0 / 0 |

Other corners (full netlist; all switch with full swing):

| cell | ff 125 | ff -40 | sf -40 | fs -40 | ss 125 | tt -40 | tt 125 |
|---|---|---|---|---|---|---|---|
| lsup_scl_1 | 1.4/1.5 ns | 5.5/6.4 | 5.0/33.0 | 33.0/31.5 | 3.2/3.3 | 11.7/13.1 | 2.1/2.3 |
| lsup_cc_1 | 3.2/3.2 | 16.2/17.9 | 14.5/47.4 | 104/86 | 8.7/6.4 | 35.1/32.0 | 5.3/4.6 |
| lsup_mir_1 | 1.3/2.6 | 10.1/7.6 | 25.5/30.9 | 86/35 | 2.8/6.2 | 18.3/15.3 | 1.9/4.1 |
| lsupiso_1 | 1.5/1.7 | 6.0/7.2 | 5.4/34.0 | 36.5/36.6 | 3.6/3.7 | 12.9/14.8 | 2.3/2.5 |

Values are tplh/tphl in ns. The worst static current at ff/125 C is 2.2 uA (SCL with A=1).
At ff/125 C and A=1, VDDL leaks 0.51 uA through the off VDDL-inverter pfet_01v8_lvt (W=0.84, nf=2). Halving it to W=0.42 costs about 50 % of tphl at ss.

Mismatch Monte Carlo (`tt_mm`/`ss_mm`, 20 seeds, full netlist), worst / median of max(tplh, tphl):

| cell | tt_mm 25 C | ss_mm -40 C |
|---|---|---|
| lsup_scl_1 | 20/20 pass, 7.5 / 5.4 ns | 20/20, 54 / 33 ns |
| lsup_cc_1 | 20/20, 17.8 / 13.4 ns | 20/20, 125 / 89 ns |
| lsup_mir_1 | 20/20, 10.0 / 8.3 ns | 20/20, 69 / 41 ns |
| lsupiso_1 | 20/20, 8.2 / 5.9 ns | 20/20, 61 / 36 ns |

### Lowest VDDL (tt 25 C, full netlist, VDDL in 25 mV steps down to 0.175 V)

| cell | still switches (full swing) | max delay <= 20 ns at | <= 100 ns at | <= 1 us at |
|---|---|---|---|---|
| lsup_scl_1 | 0.175 V (16 us) | 0.425 V | 0.375 V | 0.275 V |
| lsupiso_1 | 0.175 V | 0.45 V | 0.375 V | 0.30 V |
| lsup_mir_1 | 0.175 V | 0.45 V | 0.40 V | 0.30 V |
| lsup_cc_1 | 0.225 V (fails at 0.2) | none (31 ns at 0.45) | 0.40 V | 0.325 V |

The ratio-free cells have no functional floor above 0.175 V at tt: they just get about 2x slower per 25 mV.
At ss/-40 C: VDDL 0.45 V gives 82/104 ns (scl), 124/134 ns (mir), 290/212 ns (cc). At 0.40 V scl and mir take about 0.5 us, and cc did not switch within 1 us.

## 4. Notes for layout and characterisation

- Device counts: scl_1/_2 13, scl_4 14, iso_1 16, cc_1/_2 15, mir_1 11.
- nMOS fingers are <= 0.65 um wide; only the _4 output needs two devices (MON, MON2).
- pMOS fingers are <= 1.0 um, except scl_4's MOP, which is 2.0 um per finger.
- The VDDL n-well holds only MIP (pfet_01v8_lvt, L=0.35, nf=2, 0.42 um per finger).
- The VDDL net touches: MIP source/bulk in every cell, and the gate of MNR in lsup_cc_*.
- Long devices: MLP/MLN (L=1.0) in scl/iso.
  - The design does not depend on this L (the drop stays < 25 mV at tt for any L <= 2). If width is tight, L can drop to 0.5 um, but MLP's geometry would then change for the load-model fit.
- lvt L=0.35/0.5 everywhere on the 0.5 V path; this is deliberate (section 1).
- Rough width estimate for scl_1 (poly pitch plus the 1.27 um well-to-well spacing between the VDDL and VPWR n-wells) is about 8-8.5 um in one pMOS row. To reach about 7 um, stack MLP/MLN (or MMP/MMN) in two rows inside the 2.8 um n-well band.
- Input capacitance is about 4-5 fF. An upstream driver at 0.5 V (a kit cell in the VDDL domain) adds its own delay (flow-facts measured about 20 ns for a weak inverter at 0.5 V), so chain and ring numbers will exceed these cell delays.
- Liberty timing tables need long slews and windows at ss: the internal nodes move at about 50-90 nA.

## 5. How the numbers were produced (scratch tools, not in the repo)

`/work/main/build/upshift/`:
- `cells.py` holds the topologies and writes the .sch, .v and quick subckts; `final.py` holds the final sizing and writes `cells/*`.
- `sim.py` is the bench; `runall.py main|corners`, `vmin.py`, `mc.py` ran the sweeps (results in `res_*.json`).
- The `cells/*/*.sch` files are the sources of record. The generator lives under build/ (gitignored); move it into the repo (e.g. `flow/schematic/`) if the schematics should be regenerated in CI.
- Each `tb_<cell>.spice` runs stand-alone from a directory with the spinit `.spiceinit` (checked in `build/upshift/tbcheck/`). For ss, change `.lib ... tt` to `ss` and `.temp 25` to `-40`.
