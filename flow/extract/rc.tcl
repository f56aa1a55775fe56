# Magic R+C extraction of one cell (own process: extresist can crash on a broken cell).
# env: CELL, CELLDIR, WORK. Writes $WORK/rc/$CELL.rc.spice
set cell $env(CELL)
set work $env(WORK)/rc
file mkdir $work
addpath $env(CELLDIR)
load $cell
extract path $work
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p $work -o $work/$cell.rc.spice
quit -noprompt
