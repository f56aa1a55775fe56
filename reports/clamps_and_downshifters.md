# Down-shifters, isolation clamps and the low-swing delay stage

All numbers are measured: ngspice on the Magic R+C extracted netlist of our cells and on the kit's netlists (`sky130_fd_sc_hd.spice`) with the same bench (flow/characterize/logic_bench.py): input crossing at half of its own supply (VDDL/2 or VPWR/2), output at half of its own; energy per cycle over one 0->1->0 input cycle; static current per input state = supply current averaged over the last 15 % of each 30 ns (tt) / 80 ns (ss) input state, so a slow node still settling shows up (the DC leakage per state is in the Liberty files); states in the order 0, 1 / 00, 01, 11, 10 for the inputs as listed in the cell's bench. n/m also marks a supply the cell does not have. tt: 25 C; ss: -40 C; VPWR 1.80 V. 'fails' = the output did not reach 10 %/90 % of its supply. n/m = not measured.

| cell | area (um2) | corner | VDDL (V) | delay rise/fall 5 fF (ns) | delay rise/fall FO4 (ns) | energy/cycle VPWR / VDDL (fJ) | static VPWR per state (nA) | static VDDL per state (nA) | min VDDL (V) |
|---|---|---|---|---|---|---|---|---|---|
| lsdn_1 | 30.03 | tt | 0.500 | 1.35 / 4.34 | 1.25 / 4.1 | 0.001 / 4.96 | 0/0 | 0.907/0.003 | 0.425 |
| lsdn_1 | 30.03 | ss | 0.500 | 23.3 / 43.3 | 21.5 / 41.3 | 0.001 / 4.47 | 0/-0.043 | 0.001/4.35 | 0.500 |
| lsdn_2 | 30.03 | tt | 0.500 | 1.14 / 4.12 | 1.08 / 3.95 | 0 / 6.21 | 0/0 | 1.33/0.005 | 0.425 |
| lsdn_2 | 30.03 | ss | 0.500 | 17.2 / 44.2 | 16 / 42.7 | -0 / 5.58 | 0/-0.002 | 0.001/0.153 | 0.500 |
| isolo_1 | 10.01 | tt | 0.500 | 0.165 / 0.165 | 0.225 / 0.174 | 33.7 / n/m | 0.005/0.245/0.775/0.008 | n/m | n/m |
| isolo_1 | 10.01 | ss | 0.500 | 0.217 / 0.207 | 0.277 / 0.215 | 33.5 / n/m | 0.005/0.005/0.304/0.008 | n/m | n/m |
| isohi_1 | 12.51 | tt | 0.500 | 0.125 / 0.159 | 0.151 / 0.167 | 38.2 / n/m | 0.007/0.78/0.006/0.005 | n/m | n/m |
| isohi_1 | 12.51 | ss | 0.500 | 0.155 / 0.202 | 0.18 / 0.208 | 38.1 / n/m | 0.006/0.304/0.005/0.005 | n/m | n/m |
| kit lpflow_inputiso0n_1 | 8.758 | tt | 0.500 | 0.109 / 0.121 | 0.132 / 0.127 | 28.1 / n/m | 0.005/0.005/0.01/0.391 | n/m | n/m |
| kit lpflow_inputiso0n_1 | 8.758 | ss | 0.500 | 0.134 / 0.147 | 0.156 / 0.152 | 27.9 / n/m | 0.005/0.005/0.011/0.113 | n/m | n/m |
| kit lpflow_inputiso1p_1 | 8.758 | tt | 0.500 | 0.0932 / 0.187 | 0.116 / 0.195 | 28.1 / n/m | 0.007/0.216/0.007/0.006 | n/m | n/m |
| kit lpflow_inputiso1p_1 | 8.758 | ss | 0.500 | 0.116 / 0.24 | 0.138 / 0.246 | 27.8 / n/m | 0.007/0.086/0.007/0.006 | n/m | n/m |
| kit lpflow_isobufsrc_1 | 8.758 | tt | 0.500 | 0.142 / 0.119 | 0.199 / 0.125 | 29 / n/m | 0.005/0.314/0.459/0.008 | n/m | n/m |
| kit lpflow_isobufsrc_1 | 8.758 | ss | 0.500 | 0.186 / 0.144 | 0.243 / 0.149 | 28.5 / n/m | 0.005/-0.023/0.186/0.008 | n/m | n/m |


## scldly_1 (differential, low swing)

- tt: ok=True, function_ok=True, stated_swing_V=0.54, swing_min_V=0.432, common_mode_V=1.5218, t_rise_ns=0.2869, t_fall_ns=0.2848, energy_cycle_fJ=734.05, energy_dynamic_fJ=0.01, energy_chain_cycle_fJ=2934.49, cycle_ns=20.0, load=5f
- ss: ok=True, function_ok=True, stated_swing_V=0.44, swing_min_V=0.352, common_mode_V=1.5723, t_rise_ns=0.2762, t_fall_ns=0.2742, energy_cycle_fJ=637.15, energy_dynamic_fJ=0.02, energy_chain_cycle_fJ=2547.16, cycle_ns=20.0, load=5f
