# netgen LVS of a block: extracted layout vs write_verilog -include_pwr_gnd, with kit and Vuscel cell netlists.
# env: LAYOUT, TOP, VERILOG, CELL_NETLISTS (space separated), REPORT
set layout [readnet spice $env(LAYOUT)]
set source [readnet spice $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
foreach f $env(CELL_NETLISTS) { readnet spice $f $source }
readnet verilog $env(VERILOG) $source
lvs "$layout $env(TOP)" "$source $env(TOP)" $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $env(REPORT) -json
