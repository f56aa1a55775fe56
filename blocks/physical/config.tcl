# Block "physical": kit cells plus Vuscel tap and decap, filled with Vuscel fill_1/2/4.
set design physical
set die_area  {0 0 60 60}
set core_area {5.52 5.44 54.28 54.4}
set dh_fill  {fill_4 fill_2 fill_1}
