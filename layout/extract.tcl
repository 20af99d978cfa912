# A drawn cell's extraction for LVS: CELL.gds in the working folder to CELL.spice
set cell $env(CELL)
gds readonly true
gds read $cell.gds
load $cell
select top cell
extract all
ext2spice lvs
ext2spice -o $cell.spice
quit -noprompt
