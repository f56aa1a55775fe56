# Vuscel cells beside the kit's lpflow cells

Measured by the same bench (flow/characterize/logic_bench.py) on our Magic R+C netlists and on the kit's netlists: tt = tt models, 25 C; ss = ss models, -40 C; VPWR 1.80 V. Delay: input at half its own supply, output at half its own; 5 fF load. Energy per output transition = (energy per 0->1->0 cycle from all supplies) / 2. Static power = mean over input states of the supply currents times their voltages. Minimum VDDL: 25 mV steps (ours down from 0.5 V, the kit's down from 1.2 V). Where the kit cell does not switch at VDDL 0.5 V the row says so and a second row gives the kit cell at its own minimum VDDL. The kit has no down-shifter; its bidirectional lpflow_lsbuf_lh_hl_isowell_tap is used as one (input domain VPWRIN = 1.8 V, output domain VPWR = VPB = VDDL). scldly_1 has no kit counterpart (reports/clamps_and_downshifters.md).

| cell | kit counterpart | corner | VDDL (V) | area ours / kit (um2) | delay 5 fF rise/fall ours (ns) | delay kit (ns) | energy/transition ours / kit (fJ) | static power ours / kit (nW) | min VDDL ours / kit (V) |
|---|---|---|---|---|---|---|---|---|---|
| lsup_scl_1 | lpflow_lsbuf_lh_isowell_tap_1 | tt | 0.500 | 60.06 / 35.03 | 6.87 / 8.64 | does not switch at VDDL 0.5 | 77.8 / n/m | 473 / n/m | 0.4 / 0.9 |
| | lpflow_lsbuf_lh_isowell_tap_1 at its own minimum | tt | 0.900 | | | 1.93 / 12.9 | - / 1.07e+03 | - / 0.0531 | |
| lsup_scl_1 | lpflow_lsbuf_lh_isowell_tap_1 | ss | 0.500 | 60.06 / 35.03 | 42.5 / 71.3 | does not switch at VDDL 0.5 | 54.9 / n/m | 64.7 / n/m | 0.475 / 0.975 |
| | lpflow_lsbuf_lh_isowell_tap_1 at its own minimum | ss | 0.975 | | | 0.402 / 63.3 | - / 3.2e+03 | - / 0.028 | |
| lsup_scl_2 | lpflow_lsbuf_lh_isowell_tap_2 | tt | 0.500 | 60.06 / 40.47 | 6.94 / 8.76 | does not switch at VDDL 0.5 | 89.5 / n/m | 473 / n/m | 0.4 / 0.9 |
| | lpflow_lsbuf_lh_isowell_tap_2 at its own minimum | tt | 0.900 | | | 1.91 / 12.9 | - / 1.08e+03 | - / 0.0423 | |
| lsup_scl_2 | lpflow_lsbuf_lh_isowell_tap_2 | ss | 0.500 | 60.06 / 40.47 | 42.9 / 71.9 | does not switch at VDDL 0.5 | 67.8 / n/m | 64.7 / n/m | 0.475 / 0.975 |
| | lpflow_lsbuf_lh_isowell_tap_2 at its own minimum | ss | 0.975 | | | 0.374 / 63.3 | - / 3.2e+03 | - / 0.0325 | |
| lsup_scl_4 | lpflow_lsbuf_lh_isowell_tap_4 | tt | 0.500 | 60.06 / 51.35 | 7.14 / 9.1 | does not switch at VDDL 0.5 | 114 / n/m | 474 / n/m | 0.4 / 0.9 |
| | lpflow_lsbuf_lh_isowell_tap_4 at its own minimum | tt | 0.900 | | | 1.92 / 12.9 | - / 1.08e+03 | - / 0.0567 | |
| lsup_scl_4 | lpflow_lsbuf_lh_isowell_tap_4 | ss | 0.500 | 60.06 / 51.35 | 44 / 73.6 | does not switch at VDDL 0.5 | 89 / n/m | 64.7 / n/m | 0.475 / 0.975 |
| | lpflow_lsbuf_lh_isowell_tap_4 at its own minimum | ss | 0.975 | | | 0.385 / 63.4 | - / 3.21e+03 | - / 0.0415 | |
| lsup_cc_1 | lpflow_lsbuf_lh_isowell_tap_1 | tt | 0.500 | 47.55 / 35.03 | 19.5 / 14.6 | does not switch at VDDL 0.5 | 145 / n/m | 465 / n/m | 0.425 / 0.9 |
| | lpflow_lsbuf_lh_isowell_tap_1 at its own minimum | tt | 0.900 | | | 1.93 / 12.9 | - / 1.07e+03 | - / 0.0531 | |
| lsup_cc_1 | lpflow_lsbuf_lh_isowell_tap_1 | ss | 0.500 | 47.55 / 35.03 | 136 / 107 | does not switch at VDDL 0.5 | 92.2 / n/m | 60.9 / n/m | 0.475 / 0.975 |
| | lpflow_lsbuf_lh_isowell_tap_1 at its own minimum | ss | 0.975 | | | 0.402 / 63.3 | - / 3.2e+03 | - / 0.028 | |
| lsup_cc_2 | lpflow_lsbuf_lh_isowell_tap_2 | tt | 0.500 | 50.05 / 40.47 | 19.5 / 14.8 | does not switch at VDDL 0.5 | 159 / n/m | 465 / n/m | 0.425 / 0.9 |
| | lpflow_lsbuf_lh_isowell_tap_2 at its own minimum | tt | 0.900 | | | 1.91 / 12.9 | - / 1.08e+03 | - / 0.0423 | |
| lsup_cc_2 | lpflow_lsbuf_lh_isowell_tap_2 | ss | 0.500 | 50.05 / 40.47 | 137 / 108 | does not switch at VDDL 0.5 | 105 / n/m | 60.9 / n/m | 0.475 / 0.975 |
| | lpflow_lsbuf_lh_isowell_tap_2 at its own minimum | ss | 0.975 | | | 0.374 / 63.3 | - / 3.2e+03 | - / 0.0325 | |
| lsup_mir_1 | lpflow_lsbuf_lh_isowell_tap_1 | tt | 0.500 | 47.55 / 35.03 | 7.51 / 10 | does not switch at VDDL 0.5 | 56.9 / n/m | 11.5 / n/m | 0.375 / 0.9 |
| | lpflow_lsbuf_lh_isowell_tap_1 at its own minimum | tt | 0.900 | | | 1.93 / 12.9 | - / 1.07e+03 | - / 0.0531 | |
| lsup_mir_1 | lpflow_lsbuf_lh_isowell_tap_1 | ss | 0.500 | 47.55 / 35.03 | 67.3 / 58.9 | does not switch at VDDL 0.5 | 52 / n/m | 3.12 / n/m | 0.45 / 0.975 |
| | lpflow_lsbuf_lh_isowell_tap_1 at its own minimum | ss | 0.975 | | | 0.402 / 63.3 | - / 3.2e+03 | - / 0.028 | |
| lsupiso_1 | lpflow_lsbuf_lh_isowell_tap_1 | tt | 0.500 | 50.05 / 35.03 | 8.25 / 10.2 | does not switch at VDDL 0.5 | 113 / n/m | 240 / n/m | 0.375 / 0.9 |
| | lpflow_lsbuf_lh_isowell_tap_1 at its own minimum | tt | 0.900 | | | 1.93 / 12.9 | - / 1.07e+03 | - / 0.0531 | |
| lsupiso_1 | lpflow_lsbuf_lh_isowell_tap_1 | ss | 0.500 | 50.05 / 35.03 | 52.1 / 81.8 | does not switch at VDDL 0.5 | 70.7 / n/m | 33.6 / n/m | 0.45 / 0.975 |
| | lpflow_lsbuf_lh_isowell_tap_1 at its own minimum | ss | 0.975 | | | 0.402 / 63.3 | - / 3.2e+03 | - / 0.028 | |
| lsdn_1 | lpflow_lsbuf_lh_hl_isowell_tap_1 | tt | 0.500 | 30.03 / 35.03 | 1.35 / 4.34 | does not switch at VDDL 0.5 | 2.48 / n/m | 0.228 / n/m | 0.425 / 0.8 |
| | lpflow_lsbuf_lh_hl_isowell_tap_1 at its own minimum | tt | 0.800 | | | 15.1 / 5.04 | - / 19.1 | - / 2.47 | |
| lsdn_1 | lpflow_lsbuf_lh_hl_isowell_tap_1 | ss | 0.500 | 30.03 / 35.03 | 23.3 / 43.3 | does not switch at VDDL 0.5 | 2.24 / n/m | 1.05 / n/m | 0.5 / 0.975 |
| | lpflow_lsbuf_lh_hl_isowell_tap_1 at its own minimum | ss | 0.975 | | | 43.6 / 13.1 | - / 32.7 | - / 14.1 | |
| lsdn_2 | lpflow_lsbuf_lh_hl_isowell_tap_2 | tt | 0.500 | 30.03 / 40.47 | 1.14 / 4.12 | does not switch at VDDL 0.5 | 3.1 / n/m | 0.333 / n/m | 0.425 / 0.775 |
| | lpflow_lsbuf_lh_hl_isowell_tap_2 at its own minimum | tt | 0.775 | | | 18.8 / 11.1 | - / 20.4 | - / 19.4 | |
| lsdn_2 | lpflow_lsbuf_lh_hl_isowell_tap_2 | ss | 0.500 | 30.03 / 40.47 | 17.2 / 44.2 | does not switch at VDDL 0.5 | 2.79 / n/m | 0.0367 / n/m | 0.5 / 0.975 |
| | lpflow_lsbuf_lh_hl_isowell_tap_2 at its own minimum | ss | 0.975 | | | 35.3 / 20.8 | - / 34 | - / 0.0123 | |
| isolo_1 | lpflow_inputiso0n_1 | tt | 0.500 | 10.01 / 8.758 | 0.165 / 0.165 | 0.109 / 0.121 | 16.8 / 14.1 | 0.465 / 0.185 | VPWR only |
| isolo_1 | lpflow_inputiso0n_1 | ss | 0.500 | 10.01 / 8.758 | 0.217 / 0.207 | 0.134 / 0.147 | 16.8 / 13.9 | 0.145 / 0.0603 | VPWR only |
| isohi_1 | lpflow_inputiso1p_1 | tt | 0.500 | 12.51 / 8.758 | 0.125 / 0.159 | 0.0932 / 0.187 | 19.1 / 14.1 | 0.359 / 0.106 | VPWR only |
| isohi_1 | lpflow_inputiso1p_1 | ss | 0.500 | 12.51 / 8.758 | 0.155 / 0.202 | 0.116 / 0.24 | 19 / 13.9 | 0.144 / 0.0477 | VPWR only |
