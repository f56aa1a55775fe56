# Up-shifters

All numbers are measured: ngspice on the Magic R+C extracted netlist of our cells and on the kit's netlists (`sky130_fd_sc_hd.spice`) with the same bench (flow/characterize/logic_bench.py): input crossing at half of its own supply (VDDL/2 or VPWR/2), output at half of its own; energy per cycle over one 0->1->0 input cycle; static current per input state = supply current averaged over the last 15 % of each 30 ns (tt) / 80 ns (ss) input state, so a slow node still settling shows up (the DC leakage per state is in the Liberty files); states in the order 0, 1 / 00, 01, 11, 10 for the inputs as listed in the cell's bench. n/m also marks a supply the cell does not have. tt: 25 C; ss: -40 C; VPWR 1.80 V. 'fails' = the output did not reach 10 %/90 % of its supply. n/m = not measured.

| cell | area (um2) | corner | VDDL (V) | delay rise/fall 5 fF (ns) | delay rise/fall FO4 (ns) | energy/cycle VPWR / VDDL (fJ) | static VPWR per state (nA) | static VDDL per state (nA) | min VDDL (V) |
|---|---|---|---|---|---|---|---|---|---|
| lsup_scl_1 | 60.06 | tt | 0.500 | 6.87 / 8.64 | 6.93 / 8.66 | 154 / 1.86 | 0.323/524 | 0.001/2.18 | 0.400 |
| lsup_scl_1 | 60.06 | ss | 0.500 | 42.5 / 71.3 | 42.7 / 71.4 | 108 / 1.64 | 0.019/71.9 | 0.001/0.004 | 0.475 |
| lsup_scl_2 | 60.06 | tt | 0.500 | 6.94 / 8.76 | 6.98 / 8.77 | 177 / 1.86 | 0.605/524 | 0.001/2.18 | 0.400 |
| lsup_scl_2 | 60.06 | ss | 0.500 | 42.9 / 71.9 | 43.1 / 71.9 | 134 / 1.64 | 0.022/71.9 | 0.001/0.004 | 0.475 |
| lsup_scl_4 | 60.06 | tt | 0.500 | 7.14 / 9.1 | 7.17 / 9.11 | 226 / 1.89 | 1.17/524 | 0.001/2.18 | 0.400 |
| lsup_scl_4 | 60.06 | ss | 0.500 | 44 / 73.6 | 44.1 / 73.7 | 176 / 1.67 | 0.027/71.9 | 0.001/0.005 | 0.475 |
| lsup_cc_1 | 47.55 | tt | 0.500 | 19.5 / 14.6 | 19.6 / 14.7 | 289 / 1.49 | 258/258 | 0.001/2.18 | 0.425 |
| lsup_cc_1 | 47.55 | ss | 0.500 | 136 / 107 | 137 / 107 | 183 / 1.2 | 33.7/33.9 | 0.001/0.011 | 0.475 |
| lsup_cc_2 | 50.05 | tt | 0.500 | 19.5 / 14.8 | 19.6 / 14.8 | 316 / 1.51 | 258/258 | 0.001/2.18 | 0.425 |
| lsup_cc_2 | 50.05 | ss | 0.500 | 137 / 108 | 137 / 108 | 208 / 1.23 | 33.7/33.9 | 0.001/0.01 | 0.475 |
| lsup_mir_1 | 47.55 | tt | 0.500 | 7.51 / 10 | 7.57 / 10 | 112 / 1.55 | 0.096/12.1 | 0.001/2.16 | 0.375 |
| lsup_mir_1 | 47.55 | ss | 0.500 | 67.3 / 58.9 | 67.6 / 59 | 103 / 1.29 | 0.017/3.45 | 0.001/-0.006 | 0.450 |
| lsupiso_1 | 50.05 | tt | 0.500 | 8.25 / 10.2 | 8.32 / 10.2 | 224 / 1.97 | 0.123/0.133/9.69/523 | 0.001/0.001/2.07/2.18 | 0.375 |
| lsupiso_1 | 50.05 | ss | 0.500 | 52.1 / 81.8 | 52.4 / 81.9 | 140 / 1.69 | 0.025/0.027/2.75/71.8 | 0.001/0.001/-0.038/0.001 | 0.450 |
| kit lpflow_lsbuf_lh_isowell_tap_1 | 35.03 | tt | 1.200 | 0.202 / 0.345 | 0.233 / 0.35 | 87.9 / 6.86 | 0.016/0.031 | 0.001/0.001 | 0.900 |
| kit lpflow_lsbuf_lh_isowell_tap_1 | 35.03 | tt | 0.900 | 1.93 / 12.9 | 1.96 / 12.9 | 2.14e+03 / 3.87 | 0.016/0.042 | 0.001/0.001 | 0.900 |
| kit lpflow_lsbuf_lh_isowell_tap_1 | 35.03 | tt | 0.500 | fails | fails | 9.54 | n/m | 0.016/177 ; 0.001/0.547 | 0.900 |
| kit lpflow_lsbuf_lh_isowell_tap_1 | 35.03 | ss | 1.200 | 0.257 / 0.929 | 0.288 / 0.934 | 115 / 6.55 | 0.015/0.015 | 0.001/0.001 | 0.975 |
| kit lpflow_lsbuf_lh_isowell_tap_1 | 35.03 | ss | 0.975 | 0.402 / 63.3 | 0.434 / 63.3 | 6.39e+03 / 4.26 | 0.015/0.015 | 0.001/0.001 | 0.975 |
| kit lpflow_lsbuf_lh_isowell_tap_1 | 35.03 | ss | 0.500 | fails | fails | 0.896 | n/m | 0.015/6.22 ; 0/0.002 | 0.975 |
| kit lpflow_lsbuf_lh_isowell_tap_2 | 40.47 | tt | 1.200 | 0.186 / 0.364 | 0.196 / 0.367 | 98 / 6.86 | 0.02/0.027 | 0.001/0.001 | 0.900 |
| kit lpflow_lsbuf_lh_isowell_tap_2 | 40.47 | tt | 0.900 | 1.91 / 12.9 | 1.92 / 12.9 | 2.15e+03 / 3.87 | 0.02/0.026 | 0.001/0.001 | 0.900 |
| kit lpflow_lsbuf_lh_isowell_tap_2 | 40.47 | tt | 0.500 | fails | fails | 9.54 | n/m | 0.02/177 ; 0.001/0.547 | 0.900 |
| kit lpflow_lsbuf_lh_isowell_tap_2 | 40.47 | ss | 1.200 | 0.23 / 0.957 | 0.239 / 0.959 | 125 / 6.55 | 0.018/0.017 | 0.001/0.001 | 0.975 |
| kit lpflow_lsbuf_lh_isowell_tap_2 | 40.47 | ss | 0.975 | 0.374 / 63.3 | 0.384 / 63.3 | 6.4e+03 / 4.26 | 0.018/0.017 | 0.001/0.001 | 0.975 |
| kit lpflow_lsbuf_lh_isowell_tap_2 | 40.47 | ss | 0.500 | fails | fails | 0.897 | n/m | 0.018/6.22 ; 0/0.002 | 0.975 |
| kit lpflow_lsbuf_lh_isowell_tap_4 | 51.35 | tt | 1.200 | 0.197 / 0.4 | 0.203 / 0.404 | 116 / 6.86 | 0.026/0.045 | 0.001/0.001 | 0.900 |
| kit lpflow_lsbuf_lh_isowell_tap_4 | 51.35 | tt | 0.900 | 1.92 / 12.9 | 1.93 / 12.9 | 2.16e+03 / 3.87 | 0.026/0.036 | 0.001/0.001 | 0.900 |
| kit lpflow_lsbuf_lh_isowell_tap_4 | 51.35 | tt | 0.500 | fails | fails | 9.54 | n/m | 0.026/177 ; 0.001/0.547 | 0.900 |
| kit lpflow_lsbuf_lh_isowell_tap_4 | 51.35 | ss | 1.200 | 0.24 / 1.01 | 0.245 / 1.01 | 142 / 6.55 | 0.024/0.021 | 0.001/0.001 | 0.975 |
| kit lpflow_lsbuf_lh_isowell_tap_4 | 51.35 | ss | 0.975 | 0.385 / 63.4 | 0.39 / 63.4 | 6.42e+03 / 4.26 | 0.024/0.021 | 0.001/0.001 | 0.975 |
| kit lpflow_lsbuf_lh_isowell_tap_4 | 51.35 | ss | 0.500 | fails | fails | 0.898 | n/m | 0.024/6.23 ; 0/0.002 | 0.975 |


## Area of each _1 cell beside the kit's lsbuf_1 (35.03 um2)

- lsup_scl_1: 60.06 um2 (1.71 x kit lsbuf_1)
- lsup_cc_1: 47.55 um2 (1.36 x kit lsbuf_1)
- lsup_mir_1: 47.55 um2 (1.36 x kit lsbuf_1)
- lsupiso_1: 50.05 um2 (1.43 x kit lsbuf_1)

![transfer_cc](transfer_cc.png)

![transfer_iso](transfer_iso.png)

![transfer_kit](transfer_kit.png)

![transfer_mir](transfer_mir.png)

![transfer_scl](transfer_scl.png)
