# Magic on a merged block GDS: full DRC count, then a device-only extraction for LVS.
# env: GDS, TOP, WORK
set work $env(WORK)
gds noduplicates true
gds read $env(GDS)
load $env(TOP)
select top cell
drc style drc(full)
drc check
drc catchup
set n 0
set out [open $work/block_magic.txt w]
foreach {w rects} [drc listall why] {
    incr n [llength $rects]
    puts $out "WHY [llength $rects] $w"
}
puts $out "DRC $n"
extract no capacitance
extract no coupling
extract no resistance
extract no length
extract path $work
extract all
ext2spice lvs
ext2spice -p $work -o $work/$env(TOP).lvs.spice
puts $out "EXTRACT done"
close $out
quit -noprompt
