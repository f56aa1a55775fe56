# Block "array32": 32 lsup_scl_1 (each fed by a kit edfxtp_1 and an lsdn_1) behind a kit decoder and
# mux tree; VDDL grid and a via per VDDL pin (64 VDDL pins). Core height: 20 double rows.
set design array32
set die_area  {0 0 125 125}
set core_area {5.52 5.44 119.6 119.68}
set dh_fill  {fill_4 fill_2 fill_1}
