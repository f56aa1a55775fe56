# Block "allcells": every signed-off Vuscel cell with kit cells; VDDL grid and a via per VDDL pin.
set design allcells
set die_area  {0 0 70 70}
set core_area {5.52 5.44 64.4 59.84}
set dh_fill  {fill_4 fill_2 fill_1}
